# labscaledloop

Users lose converter dynamic range at layout: coefficient sets come from models whose integrators never
clip, and switched-capacitor cells are redrawn by hand for every block and kit. labscaledloop is

- a Magic Tcl library of analog layout primitives (`layout/lsl.tcl`, `layout/prim/`), written once and
  parameterised per kit by `kits/<kit>.tcl` (SKY130 now, IHP SG13G2 next);
- a fully differential second-order CIFB single-bit switched-capacitor delta-sigma modulator built from it
  on both kits (not built yet; see `signoff/pending`);
- the Python study that scales its coefficients (not built yet).

## Use

From a fresh clone, on a machine with the open-PDK tools (Magic, netgen, ngspice, KLayout, tclsh, `$PDK_ROOT`):

    make                 # the default kit (KIT=sky130): layouts of the test cells and their structure check
    make test            # what CI runs: pytest, both checks and `signoff run` on every configuration

Each target does its own set-up (a Python venv under `build/` from `requirements.txt`). Other targets:
`make layout KIT=sky130`, `make check-structure KIT=sky130`, `make signoff KIT=sky130`.

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off. Only a run whose last
line is `SIGNOFF PASS` is signed off. What is not met or not built yet stands in `signoff/pending`, one row
with its reason each; CI prints that list. The specification's limits are locked: `signoff/dsm2-*.limits.toml`
are equal copies of the locked files (`signoff lock` compares them).

## Layout

    kits/<kit>.tcl        every kit fact: generators, Magic layers, rules, via stacks, unit capacitor, GDS layers
    layout/lsl.tcl        the package: kit loading and drawing helpers; layout/prim/*.tcl the primitives
    layout/cells/*.tcl    kit-neutral cell scripts; sizes from design/<kit>/sizes.tcl
    design/<kit>/*.spice  hand-written schematics, the other side of LVS
    benches/<kit>/        ngspice decks that signoff runs on the extracted cells
    checks/structure.py   layout rules extraction cannot see (dummy ring, guard ring closed and contacted)
    signoff/              configurations, locked limits, the pending list
    tests/                pytest cases; tests/faults/ planted faults (patches)
    docs/                 primitives report, review table, budget
