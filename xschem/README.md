# xschem schematics

This folder holds the project's schematics, drawn in xschem 3.4.7, for both kits. A cell schematic
(`<cell>.sch`) is netlisted into `design/<kit>/<cell>.spice`, the schematic side of LVS. A bench schematic
(`tb_<bench>.sch`) is netlisted into `benches/<bench>.sp`, the deck that signoff runs. Both netlists are
generated and committed, and `make test` checks that they are what the schematics give now.

## How one schematic serves both kits

A cell schematic names no model and no size. Its transistors and capacitors are the project's own symbols
in `devices/`:

| symbol | pins | SPICE line ends with |
|---|---|---|
| `devices/nfet.sym` | D G S B | `[lsl::fet n CELL DEVICE ROW]` |
| `devices/pfet.sym` | D G S B | `[lsl::fet p CELL DEVICE ROW]` |
| `devices/mim.sym` | T B (top plate first) | `[lsl::mim CELL DEVICE]` |

Each instance carries `cell`, `device` and, for a row-end dummy of `ota_fc`, `row`. The symbol's `format`
is a `tcleval()` string, so at netlisting xschem calls `device_lines.tcl`, which looks the device up in
`design/<kit>/sizes.tcl` and spells it the kit's way:

| kit | transistor | MIM capacitor |
|---|---|---|
| SKY130 | `sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=8` | `sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1` |
| SG13G2 | `sg13_lv_nmos w=2.5u l=0.5u ng=1 m=8` | `cap_cmim w=5u l=5u m=1` |

The model names are the `device` fields of `kits/<kit>.tcl`, and the spelling is its `spice` key. The
sizes are read as the layout reads them. For `ota_fc` each device's w, l and finger count is in its row of
`rows`, and a row's dummy has two fingers, one at each end of the row. For `cmfb_sc` the sensing and
sampling units take `w`, `l`, `sense` and `sample`, the dummy ring holds 2 (2 + sense + sample) + 4 units
(two rows of units inside it), and the switches take `switch` with the channel length of `lsl::tgate`: the
longer of the two kinds' minimum lengths.

`xschemrc` sets this up. It finds the project from its own place, takes the kit from `LSL_KIT`, puts this
folder and xschem's own `devices` library on `XSCHEM_LIBRARY_PATH`, and loads the kit's facts and sizes.
Open a schematic with

    LSL_KIT=sky130 xschem --rcfile xschem/xschemrc xschem/ota_fc.sch

from any folder of any clone.

## Netlisting

    make schematics KIT=sky130     # design/sky130/ota_fc.spice and cmfb_sc.spice
    make benches                   # benches/<bench>.sp from every tb_<bench>.sch
    make schematics-check          # every kit that sizes a cell, netlisted into build/ and compared
    make benches-check             # every bench on every kit, netlisted into build/ and compared

Both run `netlist.sh`, which runs xschem without a display (`-x -q`) on `netlist.tcl` with a home folder
of its own under `build/xschem/home`. A cell's netlist is a `.subckt` with its symbol's port order (the
symbol `<cell>.sym` beside the schematic), and its first line says that it is generated. Edit the
schematic, never the netlist.

xschem goes on after most errors and still exits 0. A garbled schematic gives an empty netlist, a missing
symbol gives a `IS MISSING` comment, and an error inside `tcleval()` gives a line holding only `?`.
`netlist.sh` therefore fails on any message beyond xschem's start-up lines, and `netlist.tcl` fails on
those lines, on a lookup that printed `lsl:`, and on a sized device or row that the schematic does not
place. The check names the cells a kit does not size yet (`none sg13g2 ota_fc`) and fails if such a kit
still holds a generated netlist of the cell.

## How a deck becomes a bench schematic

`tb_diffpair_offset.sch` and `tb_capcc_beta.sch` set the pattern. Start from the deck and draw
`tb_<bench>.sch` as follows.

1. Put the title line, and the comment lines under it, in a code block (`code_shown.sym`) named `TITLE`
   with `place=header`. Its first line must begin with `<bench>: `; the netlister puts the generated line
   under it.
2. Put the deck's own `.param` and `.csparam` lines, with their comments, in a second header code block.
3. Place the cell under test by its symbol (`ota_fc.sym`, `cmfb_sc.sym`, `diffpair_in.sym`,
   `capcc_int1.sym`) and name it `Xdut`. A cell symbol is `type=primitive`: the deck instantiates the
   cell and never holds a copy of it, since signoff supplies the cells. A cell without a symbol gets one
   here, its pins in the order of the cell's `.subckt` line.
4. Draw each source and load with xschem's own symbols: `vsource.sym` and `isource.sym` (value as in
   the deck, braces and all), `res.sym` and `capa.sym` (they add `m=1`, which changes nothing), and the
   project's `devices/behavioural.sym` for a B source (value `V = ...`; xschem's `bsource.sym` adds an
   `m=` that ngspice's B source does not take). Join nets with `lab_pin.sym` and ground with `gnd.sym`
   labelled `0`.
5. Put the `.control` block, unchanged, in a code block named `CONTROL`. It keeps `set num_threads=1`.
6. Take kit values only from the parameters of `design/<kit>/bench.param`. signoff includes that file in
   every run, so the deck must not include it, nor any model or cell file.
7. Run `make benches`, compare the new deck with the old one line by line, then run the bench's
   configuration before and after and compare its figures. Commit the schematic and the deck together.

The comments that sat above single devices in the deck become texts on the schematic, which do not reach
the netlist.

## What xschem cannot do here

- It writes the schematic's absolute path as the netlist's first line (`** sch_path:`); `netlist.tcl`
  drops that line, so no netlist holds a path.
- It cannot write a title line first: a header code block comes after that path line, so the title is
  the first line once the path is dropped.
- It does not fail on a broken schematic (see above), and it crashes without `HOME`.
- An attribute name ends only at a space: `[lsl::fet n @cell @device @row]` reads a token `row]`, so the
  formats leave a space before each `]`.
