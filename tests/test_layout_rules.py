"""Layout rules the library keeps itself: wide-metal spacing from the kit, and a build that refuses Magic DRC errors."""
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def space_beside(kit, metal, width, tmp_path):
    script = tmp_path / "space.tcl"
    script.write_text(f"source {{{ROOT / 'layout' / 'lsl.tcl'}}}\nlsl::load_kit {kit}\n"
                      f"puts [lsl::space_beside {metal} {width}]\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return float(run.stdout)


@pytest.mark.parametrize("kit, metal, width, space", [
    ("sg13g2", "m5", 0.39, 0.21),    # at the wide width: the plain space
    ("sg13g2", "m5", 0.395, 0.24),   # one grid step past it: Mn.e
    ("sg13g2", "m1", 0.305, 0.22),   # M1.e
    ("sg13g2", "m6", 1.64, 1.64),    # TopMetal1 has no wide rule here
    ("sky130", "m3", 3.0, 0.30),
    ("sky130", "m3", 3.005, 0.40),   # m3.3d
    ("sky130", "li", 5.0, 0.17),     # no wide rule on local interconnect
])
def test_space_beside_a_wire(kit, metal, width, space, tmp_path):
    assert space_beside(kit, metal, width, tmp_path) == pytest.approx(space)


def test_build_refuses_a_cell_with_magic_drc_errors(tmp_path):
    """A copy of the layout tree with a cell of two metal1 wires closer than the kit's space."""
    for folder in ("layout", "kits", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "layout" / "cells" / "too_close.tcl").write_text(
        "# too_close: two metal1 wires 0.05 um apart\n"
        "lsl::new_cell too_close\n"
        "lsl::rect m1 0 0 2 0.5\n"
        "lsl::rect m1 0 0.55 2 1.05\n")
    magicrc = subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), "sg13g2", "magicrc"],
                             capture_output=True, text=True, check=True).stdout.strip()
    gds = tmp_path / "too_close.gds"
    env = {**os.environ, "LSL_KIT": "sg13g2", "LSL_CELL": "too_close", "LSL_GDS": str(gds)}
    print("layout rules: building a cell with a spacing error in Magic")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{os.environ['PDK_ROOT']}/{magicrc}",
                          str(tmp_path / "layout" / "build.tcl")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 1, out
    assert "lsl: build of too_close failed: Magic DRC found" in out and not gds.exists(), out
