# Blocks

This folder holds the modulator's blocks, each drawn from the primitives in `layout/prim/`: the OTA, the
CMFB, the latch, the clock generator, the integrators and the modulator top. The OTA is built so far.

| block | what it draws | test cell |
|---|---|---|
| `ota_fc.tcl` | `lsl::ota_fc name sizes`, the folded-cascode OTA: four nfet rows in a p-tap ring under three pfet rows in an n-tap ring (`lsl::cmos_blocks`), each row common-centroid in x with a dummy finger at each end. Its ports are INP INN OUTP OUTN VCMFB IBIAS VDD VSS. The inner nets TAIL FP FN KP KN VBP VBPC VBNC carry labels but are no ports | `ota_fc` |

In `lsl::ota_fc` the topology (each device's nets) is fixed, and the rows come from `design/<kit>/sizes.tcl`.
The rows stack in the order that file gives them. The narrow diode row sits in the middle of the nfet ring,
because on SKY130 a wider row there would lie more than 15 um from every tap (LU.2 in Magic's full rules).
A pair of devices of equal count takes `lsl::diffpair`'s ABBA order, and any other row is dealt by
`lsl::common_centroid_grid`.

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
