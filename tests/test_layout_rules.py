"""Layout rules the library keeps itself: wide-metal spacing from the kit, and Magic's DRC of every built cell."""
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


def tcl_value(kit, expression, tmp_path):
    script = tmp_path / "value.tcl"
    script.write_text(f"source {{{ROOT / 'layout' / 'lsl.tcl'}}}\nlsl::load_kit {kit}\nputs [{expression}]\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return float(run.stdout)


@pytest.mark.parametrize("kit, lower, upper, metal, enclosure", [
    ("sg13g2", "m5", "m6", "m5", 0.0),    # Magic's via5 holds Metal5's enclosure inside it
    ("sg13g2", "m5", "m6", "m6", 0.32),   # TopMetal1 still needs its own
    ("sg13g2", "m4", "m5", "m4", 0.05),   # no override below other vias
    ("sky130", "m3", "m4", "m3", 0.06),
])
def test_via_enclosure(kit, lower, upper, metal, enclosure, tmp_path):
    assert tcl_value(kit, f"lsl::via_enclosure {lower} {upper} {metal}", tmp_path) == pytest.approx(enclosure)


@pytest.mark.parametrize("kit, start, end, metal, pad", [
    ("sg13g2", "m6", "m4", "m5", 0.62),   # inner Metal5: via5's own size, above Metal5's minimum-area square
    ("sg13g2", "m4", "m6", "m5", 0.62),   # either order
    ("sg13g2", "m6", "m4", "m4", 0.30),   # end metal: via4 and its enclosure, no area growth
    ("sky130", "m4", "m2", "m3", 0.49),   # inner m3: grown to m3's 0.24 um^2 minimum area
    ("sky130", "m4", "m2", "m2", 0.38),   # end metal: via2 and its enclosure
    ("sky130", "m4", "m2", "m1", 0.0),    # a metal outside the stack has no pad
])
def test_stack_pad(kit, start, end, metal, pad, tmp_path):
    assert tcl_value(kit, f"lsl::stack_pad {start} {end} {metal}", tmp_path) == pytest.approx(pad, abs=1e-3)


def copy_of_the_tree(tmp_path):
    for folder in ("layout", "kits", "design", "checks"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def build(tree, kit, cell):
    """Build one cell of the tree with Magic as the Makefile does; returns the run."""
    magicrc = subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), kit, "magicrc"],
                             capture_output=True, text=True, check=True).stdout.strip()
    gds = tree / "build" / kit / "gds" / f"{cell}.gds"
    env = {**os.environ, "LSL_KIT": kit, "LSL_CELL": cell, "LSL_GDS": str(gds)}
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{os.environ['PDK_ROOT']}/{magicrc}",
                           str(tree / "layout" / "build.tcl")], cwd=tree, env=env, capture_output=True, text=True)


def magic_drc(tree, kit, *cells):
    run = subprocess.run(["bash", "checks/magic_drc.sh", kit, *cells], cwd=tree, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_a_cell_with_magic_drc_errors_fails_the_drc_check(tmp_path):
    """Two metal1 wires 0.05 um apart: the build writes the count, the check refuses it."""
    tree = copy_of_the_tree(tmp_path)
    (tree / "layout" / "cells" / "too_close.tcl").write_text(
        "# too_close: two metal1 wires 0.05 um apart\n"
        "lsl::new_cell too_close\n"
        "lsl::rect m1 0 0 2 0.5\n"
        "lsl::rect m1 0 0.55 2 1.05\n")
    print("layout rules: building a cell with a spacing error in Magic")
    run = build(tree, "sg13g2", "too_close")
    assert run.returncode == 0, run.stdout + run.stderr
    code, out = magic_drc(tree, "sg13g2", "too_close")
    assert code == 1 and "magic-drc too_close: FAIL (" in out and "errors:" in out, out


def test_a_clean_built_cell_passes_the_drc_check(tmp_path):
    tree = copy_of_the_tree(tmp_path)
    print("layout rules: building guardring_nfet in Magic")
    run = build(tree, "sg13g2", "guardring_nfet")
    assert run.returncode == 0, run.stdout + run.stderr
    assert magic_drc(tree, "sg13g2", "guardring_nfet") == (0, "magic-drc guardring_nfet: 0 errors\n")


@pytest.mark.parametrize("text, code, message", [
    ("magic_drc cell_a 0\n", 0, "cell_a: 0 errors"),
    ("magic_drc cell_a 1\n1 x some rule\n", 1, "cell_a: FAIL (1 errors: 1 x some rule)"),
    ("magic_drc cell_b 0\n", 1, "unparsed report"),
    ("magic_drc cell_a\n", 1, "unparsed report"),
    ("magic_drc cell_a -1\n", 1, "unparsed report"),
    ("", 1, "unparsed report"),
])
def test_drc_report_reading(tmp_path, text, code, message):
    tree = copy_of_the_tree(tmp_path)
    report = tree / "build" / "sky130" / "gds" / "cell_a.drc"
    report.parent.mkdir(parents=True)
    report.write_text(text)
    got, out = magic_drc(tree, "sky130", "cell_a")
    assert got == code and message in out, out


def test_a_missing_report_fails_and_others_still_print(tmp_path):
    tree = copy_of_the_tree(tmp_path)
    report = tree / "build" / "sky130" / "gds" / "cell_a.drc"
    report.parent.mkdir(parents=True)
    report.write_text("magic_drc cell_a 0\n")
    code, out = magic_drc(tree, "sky130", "cell_none", "cell_a")
    assert code == 1 and "cell_none: FAIL (no build/sky130/gds/cell_none.drc" in out and "cell_a: 0 errors" in out


def test_drc_check_without_cells_fails(tmp_path):
    code, out = magic_drc(copy_of_the_tree(tmp_path), "sky130")
    assert code == 1 and "usage" in out


def capcc_error(kit, arguments, tmp_path):
    """The error lsl::capcc stops with before it draws anything, or '' when it passes its checks."""
    script = tmp_path / "capcc.tcl"
    script.write_text(f"source {{{ROOT / 'layout' / 'lsl.tcl'}}}\nlsl::load_kit {kit}\n"
                      "proc lsl::capcc_units {args} { error reached-drawing }\n"
                      f"if {{[catch {{lsl::capcc probe {arguments}}} message]}} {{ puts $message }}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


@pytest.mark.parametrize("rows, reason", [
    (2, "reached-drawing"),
    (6, "reached-drawing"),
    (4, "lsl::capcc: 4 rows; the sides' halves need 2, 6, 10, ... rows"),
    (8, "lsl::capcc: 8 rows; the sides' halves need 2, 6, 10, ... rows"),
])
def test_capcc_rows_let_each_side_map_onto_itself(rows, reason, tmp_path):
    groups = "{CSP 2 CIP 10 CSN 2 CIN 10}" if rows == 2 else "{CSP 5 CIP 24 CSN 5 CIN 24}"
    cols = 12 if rows == 2 else 10
    assert capcc_error("sky130", f"groups {groups} rows {rows} cols {cols}", tmp_path) == reason


@pytest.mark.parametrize("groups, reason", [
    ("{CSP 2 CIP 10 CSN 2 CIN 10}", "reached-drawing"),
    ("{CSP 2 CIP 10 CSX 2 CIN 10}", "lsl::capcc: group CSX ends in neither P nor N; give sides"),
    ("{CSP 2 CIP 10 CDP 1 CSN 2 CIN 10}", "lsl::capcc: sides '{CSP CIP CDP} {CSN CIN}' hold different numbers of groups"),
])
def test_capcc_splits_the_groups_into_two_sides(groups, reason, tmp_path):
    assert capcc_error("sky130", f"groups {groups} rows 2 cols 12", tmp_path) == reason


@pytest.mark.parametrize("lone, reason", [
    ("", "lsl::check_common_centroid: group CCP centroid off centre by (-0.5, -0.5) pitches"),
    ("lone 0", "lsl::check_common_centroid: group CCP centroid off centre by (-0.5, -0.5) pitches"),
    ("lone 1", "reached-drawing"),
])
def test_capcc_takes_groups_of_one_unit_only_when_asked(lone, reason, tmp_path):
    # The CMFB's array: one unit a group on a 2 x 2 grid, which has no centre position
    arguments = "groups {CCP 1 CSP 1 CCN 1 CSN 1} rows 2 cols 2 " + lone
    assert capcc_error("sky130", arguments, tmp_path) == reason
