# Blocks

This folder holds the modulator's blocks, each drawn from the primitives in `layout/prim/`: the OTA, the
CMFB, the latch, the clock generator, the integrators and the modulator top. The OTA and the CMFB are built
so far.

| block | what it draws | test cell |
|---|---|---|
| `ota_fc.tcl` | `lsl::ota_fc name sizes`, the folded-cascode OTA: three nfet rows in a p-tap ring under four pfet rows in an n-tap ring (`lsl::cmos_blocks`), each row common-centroid in x with a dummy finger at each end. Its ports are INP INN OUTP OUTN VCMFB IBIAS VDD VSS. The inner nets TAIL FP FN XP XN VBP VBPC VBNC DB0 DB1 carry labels but are no ports | `ota_fc` |
| `cmfb_sc.tcl` | `lsl::cmfb_sc name sizes`, the switched-capacitor CMFB: one `lsl::capcc` array and one `lsl::tgate` bank, described below | `cmfb_sc` |

In `lsl::ota_fc` the topology (each device's nets) is fixed, and the rows come from `design/<kit>/sizes.tcl`.
The rows stack in the order that file gives them. Only narrow rows sit in the middle of a ring, because on
SKY130 a wider row there would lie more than 15 um from every tap (LU.2 and LU.3 in Magic's full rules).
A pair of devices of equal count takes `lsl::diffpair`'s ABBA order, and any other row is dealt by
`lsl::common_centroid_grid`.


## The CMFB, `lsl::cmfb_sc`

`lsl::cmfb_sc name sizes` draws the OTA's switched-capacitor common-mode feedback. Its sensing units CCP and
CCN sit between the outputs and VCMFB. Its sampling units CSP and CSN take VCM on their bottom plates and
VBIAS on their top plates in phase 1, and join the outputs and VCMFB in phase 2. The schematic it matches is
`design/<kit>/cmfb_sc.spice`, and its ports are OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS.

The four capacitors are one `lsl::capcc` array inside its own p-tap ring, top plates on VCMFB and on the
sampling nodes SPT and SNT. A unit a group has no common-centroid placement on an even grid, so the block
passes `lone 1` and takes the smallest grid that deals the units: 2 x 2 inner units for the sizes of both
kits, inside a ring of 12 dummy units. The eight switches are one `lsl::tgate` bank, an nfet row in a
p-tap ring under a pfet row in an n-tap ring, right of the array with the bottoms aligned.

Each net between the array and the bank runs on its own level, a track on the fet rows' track metal in a
band above the array inside the array's ring. Every plate's spine rises to its net's level, and the level
runs right, over the bank, to the column where the bank joins that net between its rows. A grounded track
below the levels and one above them, tied to the ring at both ends, make the band a shielded channel that
the structure check judges like the array's own. The clock nets leave the bank on its right edge, and a
first-metal strap joins the array's ring to the nfet ring, so that VSS is one net.

The sizes come from `design/<kit>/sizes.tcl` as `{w l sense sample switch {...}}`, where `sense` and
`sample` are unit counts and `switch` holds `lsl::tgate`'s arguments. The test cell `layout/cells/cmfb_sc.tcl`
declares `--arrays 1 --rings p:2,n:1 --fet-rows 2 --lone-fets 0` to the structure check.

The table gives the bounding boxes of the cells that `make layout` draws, the area being `cmfb_sc.area_um2`
of `signoff run signoff/dsm2-<kit>.toml`.

| kit | cell (um) | area (um^2) | array with its ring | switch bank |
|---|---|---|---|---|
| SKY130 | 80.8 x 48.6 | 3 924 | 52.8 x 48.5 | 26.4 x 28.9 |
| SG13G2 | 65.3 x 55.4 | 3 616 | 37.0 x 55.4 | 26.3 x 30.1 |

Both kits' cells are far over the 2 000 um^2 that the area plan allows a CMFB. SKY130's six active units
need a 4 x 6 array and SG13G2's four a 4 x 4 one, each inside its dummy ring, and each unit carries the
channels and gaps of `lsl::capcc`. The bank is lower than the array, so 602 um^2 (SKY130) and 777 um^2
(SG13G2) of the bounding box hold neither.

## What a block script is

A block script defines one procedure, `lsl::<block>`, that draws the block into a new cell and returns its
ports as the primitives do (a dict of name to `{layer x y}`). It takes its sizes as arguments, so that it
names no kit and no size of its own. It calls primitives and other blocks, and it reads kit facts only
through `lsl::fact`.

You add a block in three steps:

1. Write `layout/blocks/<block>.tcl` with a title line and a line or two that say what the block
   guarantees.
2. Add the file to `lsl::parts` in `layout/lsl.tcl`, after the primitives and blocks it calls. The library
   then sources it on every build and stops with an error that names it if the file is missing.
3. Write a test-cell script under `layout/cells/` that calls the block, as below.

The Makefile counts every `.tcl` file here among the sources of every cell, so a change to a block rebuilds all
the layouts.

## How it differs from a test-cell script

A test-cell script under `layout/cells/` is what the Makefile builds: one script, one GDS. It reads its
sizes from `design/<kit>/sizes.tcl`, calls one primitive or block, wraps the result in its guard ring and
pins its ports. It carries the `# structure:` line that the structure check reads, and it has a schematic
in `design/<kit>/` and a row in the signoff configurations.

A block script builds nothing by itself. It defines a procedure that cells and other blocks call, it has
no `# structure:` line, and it is not a signoff cell until a test-cell script draws it.

| | block script (`layout/blocks/`) | test-cell script (`layout/cells/`) |
|---|---|---|
| holds | one procedure, `lsl::<block>` | the drawing of one cell |
| sourced by | `layout/lsl.tcl`, from `lsl::parts` | `layout/build.tcl`, one per build |
| sizes | arguments | `design/<kit>/sizes.tcl` |
| `# structure:` line | no | yes |
| schematic and signoff row | no | yes |
