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
sizes are read as the layout reads them, through the layout's own check (`layout/prim/size_check.tcl`): a size
that the layout would refuse stops the netlisting while xschem loads its rc, before it reads a schematic, with
a message that names `design/<kit>/sizes.tcl` and the key. For `ota_fc` each device's w, l and finger count is in its row of
`rows`, and a row's dummy has two fingers, one at each end of the row. For `cmfb_sc` the sensing and
sampling units take `w`, `l`, `sense` and `sample`, the dummy ring holds 2 (2 + sense + sample) + 4 units
(two rows of units inside it), and the switches take `switch` with the channel length of `lsl::tgate`: the
longer of the two kinds' minimum lengths. For `switch_top` the switch takes `kind`, `w`, `l` and
`fingers`, and the dummy two fingers of the same size.

`xschemrc` sets this up. It finds the project from its own place, takes the kit from `LSL_KIT`, puts this
folder and xschem's own `devices` library on `XSCHEM_LIBRARY_PATH`, and loads the kit's facts and sizes.
Open a schematic with

    LSL_KIT=sky130 xschem --rcfile xschem/xschemrc xschem/ota_fc.sch

from any folder of any clone.

## Netlisting

    make schematics KIT=sky130     # design/sky130/ota_fc.spice, cmfb_sc.spice and switch_top.spice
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
place. A bench fails as well when it places no cell of the project or more than one `Xdut`. The check
names the cells a kit does not size yet (`none sg13g2 ota_fc`) and fails if such a kit still holds a
generated netlist of the cell.

## How a deck becomes a bench schematic

Every deck under `benches/` is now netlisted from its bench schematic:

| bench schematic | cells under test | signoff configuration |
|---|---|---|
| `tb_capcc_ratio.sch` | `capcc_int1` | `primitives-<kit>` |
| `tb_capcc_beta.sch` | `capcc_int1` | `primitives-<kit>` |
| `tb_capcc_int2_ratio.sch` | `capcc_int2` | `primitives-<kit>` |
| `tb_capcc_int2_beta.sch` | `capcc_int2` | `primitives-<kit>` |
| `tb_diffpair_offset.sch` | `diffpair_in` | `primitives-<kit>` |
| `tb_mirror_ratio.sch` | `mirror_n112` | `primitives-<kit>` |
| `tb_tgate_ron.sch` | `tgate_sw` | `primitives-<kit>` |
| `tb_switch_top_ron.sch` | `switch_top` | `primitives-<kit>` |
| `tb_gate_logic.sch` | `gate_inv`, `gate_nand2`, `gate_nor2` | `primitives-<kit>` |
| `tb_ota_op.sch` | `ota_fc` | `dsm2-<kit>` |
| `tb_ota_loop.sch` | `ota_fc`, two `capcc_int1` | `dsm2-<kit>` |
| `tb_ota_noise.sch` | `ota_fc`, `capcc_int1` | `dsm2-<kit>` |
| `tb_ota_offset.sch` | `ota_fc` | `dsm2-<kit>` |
| `tb_ota_settle.sch` | `ota_fc`, `cmfb_sc`, `capcc_int1`, four `switch_top`, eight `tgate_sw` | `dsm2-<kit>` |
| `tb_cmfb.sch` | `ota_fc`, `cmfb_sc`, `capcc_int1` | `dsm2-<kit>` |
| `tb_cmfb_start.sch` | `ota_fc`, `cmfb_sc`, `capcc_int1` | `dsm2-<kit>` |
| `tb_switch_cap.sch` | two `switch_top` | `dsm2-<kit>` |

`tb_diffpair_offset.sch` and `tb_capcc_beta.sch` show the pattern in its simplest form. To add a bench,
start from its deck and draw `tb_<bench>.sch` as follows.

1. Put the title line, and the comment lines under it, in a code block (`code_shown.sym`) named `TITLE`
   with `place=header`. Its first line must begin with `<bench>: `; the netlister puts the generated line
   under it.
2. Put the deck's own `.param`, `.csparam` and `.model` lines, with their comments, in further header
   code blocks.
3. Place the cell under test by its symbol and name it `Xdut`. The cell symbols are `ota_fc.sym`,
   `cmfb_sc.sym`, `capcc_int1.sym`, `capcc_int2.sym`, `diffpair_in.sym`, `mirror_n112.sym`, `tgate_sw.sym`,
   `switch_top.sym`, `gate_inv.sym`, `gate_nand2.sym` and `gate_nor2.sym`. A bench of several cells keeps the deck's own
   names (`Xota`, `Xcmfb` and `Xarray` in `tb_ota_settle.sch`), since its probes and notes use them, and
   no more than one instance may be called `Xdut`. A cell symbol is `type=primitive`: the deck instantiates
   the cell and never holds a copy of it, since signoff supplies the cells. A cell without a symbol gets
   one here, its pins in the order of the cell's `.subckt` line in `design/<kit>/<cell>.spice`.
4. Draw each source and load with xschem's own symbols. Use `vsource.sym` and `isource.sym` (value as in
   the deck, braces and all), `vcvs.sym` for an E source (pins `+ -` on the right, the controlling pair on
   the left), `res.sym` and `capa.sym` (they add `m=1`, which changes nothing), and `switch_ngspice.sym`
   for an S switch with `model=` naming the header block's `.model` and `device_model=""`, so that xschem
   writes no model of its own. A B source takes the project's `devices/behavioural.sym` (value `V = ...`),
   because xschem's `bsource.sym` adds an `m=` that ngspice's B source does not take. Join nets with
   `lab_pin.sym` and ground with `gnd.sym` labelled `0`.
5. Put a `.ic` line, with its comments, in a code block without `place=header`, and place it before the
   `CONTROL` block in the schematic: xschem writes such blocks after the devices, in the order of the file.
6. Put the `.control` block, unchanged, in a code block named `CONTROL`. It keeps `set num_threads=1`.
7. Take kit values only from the parameters of `design/<kit>/bench.param`. signoff includes that file in
   every run, so the deck must not include it, nor any model or cell file.
8. Run `make benches`, compare the new deck with the old one line by line, then run the bench's
   configuration before and after and compare its figures. Commit the schematic and the deck together.

The comments that sat above single devices in the deck become texts on the schematic, which do not reach
the netlist. In a value, write `\{` and `\}` for braces and `\\"` for a double quote; a bare `\"` loses
its quotes.

## What xschem cannot do here

- It writes the schematic's absolute path as the netlist's first line (`** sch_path:`); `netlist.tcl`
  drops that line, so no netlist holds a path.
- It cannot write a title line first: a header code block comes after that path line, so the title is
  the first line once the path is dropped.
- It does not fail on a broken schematic (see above), and it crashes without `HOME`.
- It folds a netlist line longer than about 150 characters onto `+` lines, at any space, even inside a
  brace expression. ngspice joins them back, so the long PWL sources of `ota_settle` and the figures
  do not change, but the deck's lines differ from the plain deck's.
- An attribute name ends only at a space: `[lsl::fet n @cell @device @row]` reads a token `row]`, so the
  formats leave a space before each `]`.
