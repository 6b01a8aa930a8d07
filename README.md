# labscaledloop

Users lose converter dynamic range at layout: coefficient sets come from models whose integrators never
clip, and switched-capacitor cells are redrawn by hand for every block and kit. labscaledloop is

- a Magic Tcl library of analog layout primitives (`layout/lsl.tcl`, `layout/prim/`), written once and
  parameterised per kit by `kits/<kit>.tcl` (SKY130 and IHP SG13G2): a common-centroid MIM array, guard
  rings, an interdigitated differential pair, cascoded mirrors, a transmission gate and static CMOS gates,
  each with test cells signed off on both kits (`doc/primitives.md`, `doc/matching.md`);
- a fully differential second-order CIFB single-bit switched-capacitor delta-sigma modulator built from it
  on both kits: its folded-cascode OTA and switched-capacitor CMFB are built and characterised on SKY130,
  alone and in the first integrator with its own switches (`doc/ota.md`), and drawn on SG13G2 with
  provisional sizes; the rest is not built yet (see `signoff/pending`);
- the Python study that scales its coefficients (`model/`, `study/`; its report is `doc/study.md`).

## Use

From a fresh clone, on a machine with the open-PDK tools (Magic, netgen, ngspice, KLayout, xschem, tclsh,
`$PDK_ROOT`) and the machine's `signoff` command:

    make                 # the study, then the default kit's (KIT=sky130) layouts, their Magic DRC
                         # and their structure check
    make test            # what CI runs: pytest, the study against its committed output, both kits'
                         # layouts, Magic DRC and structure check, the SG13G2 KLayout LVS, the netlists
                         # and decks against their xschem schematics, `signoff run` on every configuration

Each target does its own set-up (a Python venv under `build/` from `requirements.txt`). Other targets:
`make layout KIT=sg13g2`, `make check-drc KIT=sg13g2`, `make check-structure KIT=sg13g2`,
`make signoff KIT=sg13g2`, `make study` (writes `design/<kit>/coefficients.toml` and `doc/study.md`),
`make study-check`, `make lvs-klayout KIT=sg13g2`, `make pictures`, `make schematics KIT=sg13g2` (netlists
`xschem/<cell>.sch` into `design/<kit>/<cell>.spice`), `make benches` (netlists `xschem/tb_<bench>.sch` into
`benches/<bench>.sp`), `make schematics-check` and `make benches-check` (`xschem/README.md`). A target given
a kit that has no `kits/<kit>.tcl` stops before any work and names the kits there are.

The OTA's second simulations and plots are four more targets. `make ota-checks KIT=sky130` compares the probe
with the open loop, the OTA's input and gain with its input admittance, and the noise and the supply current
with hand estimates. `make settle-check KIT=sky130` compares the first integrator's settling with the
single-pole prediction. `make cmfb-start-check KIT=sky130` compares the CMFB's start from a rail with a
charge-sharing count. `make ota-plots KIT=sky130` writes doc/img/ota_*-<kit>.png, the loop gain at tt and the
first integrator's steps at `SETTLE_PLOT_CORNER` (ff_hot). You need ngspice and `$PDK_ROOT` for all four, and
the `signoff` command for `make ota-checks`, `make cmfb-start-check` and `make ota-plots`, which run their
benches with `signoff sim` through
`benches/signoff_sim.py`. That script removes the benches' earlier runs under `build/signoff/` first, so the
checks and the plots read only the runs it made. A bench whose row is missed makes `signoff sim` exit 1 after
it printed every figure, and the target goes on. A missing `signoff` command, a run that crashed and a run
that printed no figures stop the target.

Two of these targets exit non-zero today. A row of `signoff/pending` says why for each:

| target                         | what fails                                           | pending row                |
|--------------------------------|------------------------------------------------------|----------------------------|
| `make ota-checks KIT=sky130`   | the white noise density against the hand estimate    | `bench:ota-white-hand`     |
| `make settle-check KIT=sky130` | the largest step's tail against the single pole      | `bench:settle-check-large` |

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off. Only a run whose last
line is `SIGNOFF PASS` is signed off. What is not met or not built yet stands in `signoff/pending`, one row
with its reason each; CI prints that list. The specification's limits are locked: `signoff/dsm2-*.limits.toml`
are equal copies of the locked files (`signoff lock` compares them).

## Layout

    kits/<kit>.tcl        every kit fact: generators, Magic layers, rules, via stacks, the capacitor's densities
                          and the library's default unit, GDS layers
    layout/lsl.tcl        the package: kit loading, drawing helpers and the list of files it sources
    layout/prim/*.tcl     the primitives, one a file
    layout/blocks/        the modulator's blocks, drawn from the primitives (the OTA and the CMFB so far; see its README.md)
    layout/cells/*.tcl    kit-neutral test-cell scripts, the one cell list; each names on its '# structure:'
                          line what the structure check expects; sizes from design/<kit>/sizes.tcl
    xschem/               xschem schematics of the cells (one for both kits, sized from design/<kit>/sizes.tcl)
                          and of the benches, their symbols, the rc and the netlister (xschem/README.md)
    design/<kit>/*.spice  schematics, the other side of LVS: netlisted from xschem/ where a schematic
                          exists (ota_fc, cmfb_sc, switch_top), hand-written for the other test cells
    benches/*.sp          one ngspice deck a bench for both kits, run by signoff on the extracted cells;
                          netlisted from xschem/tb_<bench>.sch where one exists
    benches/beta_by_hand.py  the arrays' feedback factor solved from an extracted netlist, a second calculation
    benches/ota_op_margin.py  reads the OTA's device table from ota_op's log: VDS - VDSAT of every device
    benches/ota_checks.py, benches/settle_check.py, benches/cmfb_start_check.py  the OTA's and the CMFB's second
                          simulations and hand checks
    benches/signoff_sim.py  runs signoff sim on the benches those checks and the OTA plots read, and fails a
                          run that crashed or printed no figures
    design/<kit>/bench.param  the kit's bench values (unit counts, bias, common mode, the clock's timing,
                          the OTA's allowance on the summing nodes), included by signoff
    model/                the loop model, spectrum, scaling, capacitor ratios, Kochan's criterion, the CRFF check
    study/                scripts that run the study and reproduce the papers' tables; the study takes each
                          integrator array's unit from design/<kit>/sizes.tcl
    checks/structure.py   layout rules extraction cannot see (dummy rings, row-end dummies, shield tracks,
                          guard rings closed and contacted), by geometry
    checks/lvs_klayout.sh the SG13G2 kit's KLayout LVS deck as a second opinion
    checks/magic_drc.sh   Magic's DRC report of each built cell, where the kit's KLayout deck misses a rule
    signoff/              configurations, locked limits, the pending list
    tests/                pytest cases; tests/faults/ planted faults (patches)
    doc/                  primitives, matching and study reports, the OTA datasheet, design review table,
                          budget; doc/ota_plots.py draws the OTA's plots

## CACE datasheets

`make datasheets KIT=sky130` writes `doc/cace/sky130/ota_fc.md`, the OTA's datasheet as CACE 2.13.0 characterises
it, with its plots beside it. CACE runs the OTA's four bench schematics (`ota_op`, `ota_loop`, `ota_noise`,
`ota_settle`) at the seven locked corners on the schematic netlists and judges each figure against the bound of
its row in `signoff/dsm2-<kit>.toml`. The datasheet is a characterisation view; `signoff run` on the extracted
cells stays the sign-off.

`cace/<kit>/ota_fc.yaml` is CACE's datasheet and `cace/<kit>/corner.spice` the kit's models for one corner.
`cace/datasheet.py` turns each bench schematic into a CACE template (the bench unchanged, with its title line
made a comment, a header that includes the corner and the cells, and a block that writes the figures), runs
CACE through its Python API under `build/cace/<kit>/`, at most three ngspice runs at a time, and writes the
datasheet. The target fails when CACE, ngspice or xschem is missing, when a run crashed or left a figure
unwritten, and when a plot was not drawn; a missed bound is shown in the datasheet and does not fail it.
`make datasheets KIT=sg13g2` exits non-zero today, for the reason in the pending row `bench:cace-sg13g2-loop`.
