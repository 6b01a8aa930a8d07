"""Tests of checks/structure.py on small synthetic GDS files drawn with the sky130 kit facts."""
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "structure.py"
sys.path.insert(0, str(ROOT / "checks"))
import structure  # noqa: E402

ROWS, COLS = 5, 6
UNIT, UNIT_PITCH = 5000, 6200  # nm: cap plate and its pitch
RING_OUTER = db.Box(0, 0, 20000, 15000)
RING_WIDTH, CONTACT, CONTACT_PITCH, CONTACT_INSET = 410, 170, 340, 120
RING_CUT = db.Box(19000, 7000, 21000, 7500)  # across the right side
RING_NOTCH = db.Box(19800, 7000, 21000, 7500)  # bites the right side's outer edge without opening it
FINGER, FET_PITCH, ROW_SPACING = 300, 1000, 3000  # nm: finger box width, finger pitch, rows apart


@pytest.fixture(scope="module")
def layers():
    return {key: structure.kit_layer("sky130", key) for key in structure.LAYER_KEYS}


def check_output(gds, arrays=0, rings="0", cell="top", kit="sky130", script=SCRIPT, fet_rows=0):
    """Exit code, stdout and stderr of the check; fet_rows None leaves the option out."""
    args = [sys.executable, str(script), "--kit", kit, "--gds", str(gds), "--cell", cell,
            "--arrays", str(arrays), "--rings", rings]
    args += [] if fet_rows is None else ["--fet-rows", str(fet_rows)]
    run = subprocess.run(args, capture_output=True, text=True)
    return run.returncode, run.stdout, run.stderr


def run_check(gds, **options):
    """Exit code and the last line of the check (its verdict, or argparse's complaint)."""
    code, out, err = check_output(gds, **options)
    return code, out.strip().splitlines()[-1] if out.strip() else err


def assert_pass(result):
    assert result == (0, "structure: PASS")


def assert_fail(result, reason):
    code, last = result
    assert code != 0 and last.startswith("structure: FAIL") and reason in last, last


# ---- synthetic layouts --------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def unit_cell(layout, name, cap):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*cap)).insert(db.Box(0, 0, UNIT, UNIT))
    return cell


def array_gds(path, layers, drop=(), active=()):
    """5x6 array: ring dummies placed one by one, inner units as one instance array."""
    layout, top = new_layout()
    array = layout.create_cell("arr")
    unit, dummy = (unit_cell(layout, n, layers["cap"]) for n in ("arr_capunit", "arr_capdummy"))
    for r in range(ROWS):
        for c in range(COLS):
            if (r in (0, ROWS - 1) or c in (0, COLS - 1)) and (r, c) not in drop:
                cell = unit if (r, c) in active else dummy
                array.insert(db.CellInstArray(cell.cell_index(), db.Trans(c * UNIT_PITCH, r * UNIT_PITCH)))
    step = db.Vector(UNIT_PITCH, 0), db.Vector(0, UNIT_PITCH)
    array.insert(db.CellInstArray(unit.cell_index(), db.Trans(UNIT_PITCH, UNIT_PITCH), *step, COLS - 2, ROWS - 2))
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(1000, 2000)))
    layout.write(str(path))
    return path


def annulus(outer, inset, width):
    inner = outer.enlarged(-inset, -inset)
    return db.Region(inner) - db.Region(inner.enlarged(-width, -width))


def contact_lows(start, end, gap_at=None, gap=0):
    """Contact low edges at CONTACT_PITCH from start; a gap of `gap` opens after the contact ending at gap_at."""
    lows, low = [], start
    while low + CONTACT <= end:
        if gap_at is not None and low + CONTACT > gap_at and low < gap_at + gap:
            low = gap_at + gap
            continue
        lows.append(low)
        low += CONTACT_PITCH
    return lows


def ring_contacts(gap):
    o, near, far = RING_OUTER, CONTACT_INSET, CONTACT_INSET + CONTACT
    gap_at = o.left + near + 20 * CONTACT_PITCH + CONTACT if gap else None
    boxes = [db.Box(x, o.bottom + near, x + CONTACT, o.bottom + far)
             for x in contact_lows(o.left + near, o.right - near, gap_at, gap)]
    boxes += [db.Box(x, o.top - far, x + CONTACT, o.top - near) for x in contact_lows(o.left + near, o.right - near)]
    for y in contact_lows(o.bottom + near, o.top - near):
        boxes += [db.Box(o.left + near, y, o.left + far, y + CONTACT), db.Box(o.right - far, y, o.right - near, y + CONTACT)]
    return boxes


def ring_gds(path, layers, cut_ring=False, cut_conductor=False, contact_gap=0, nwell=False, notch=False):
    """A rectangular p-tap ring drawn in a subcell, so the check must flatten."""
    layout, top = new_layout()
    guard = layout.create_cell("guard")
    diff = db.Region(RING_OUTER) - db.Region(RING_OUTER.enlarged(-RING_WIDTH, -RING_WIDTH))
    conductor = annulus(RING_OUTER, CONTACT_INSET, CONTACT)
    cut = db.Region(RING_CUT)
    diff = diff - cut if cut_ring else diff
    guard.shapes(layout.layer(*layers["ring_diff"])).insert(diff - db.Region(RING_NOTCH) if notch else diff)
    guard.shapes(layout.layer(*layers["conductor"])).insert(conductor - cut if cut_conductor else conductor)
    for box in ring_contacts(contact_gap):
        guard.shapes(layout.layer(*layers["contact"])).insert(box)
    if nwell:
        guard.shapes(layout.layer(*layers["nwell"])).insert(RING_OUTER.enlarged(180, 180))
    top.insert(db.CellInstArray(guard.cell_index(), db.Trans(500, 500)))
    layout.write(str(path))
    return path


def fet_unit_cell(layout, name, diff, empty=False):
    cell = layout.create_cell(name)
    if not empty:
        cell.shapes(layout.layer(*diff)).insert(db.Box(0, 0, FINGER, 2 * FINGER))
    return cell


def place_row(cell, units, y, pattern, end_shift):
    """One row from a pattern (D dummy, A active, '.' missing finger), each run of a letter one instance
    array; the last run moves right by end_shift nm."""
    runs = list(re.finditer(r"A+|D+", pattern))
    step = db.Vector(FET_PITCH, 0), db.Vector(0, FET_PITCH)
    for run in runs:
        x = run.start() * FET_PITCH + (end_shift if run is runs[-1] else 0)
        unit = units[run.group()[0]].cell_index()
        cell.insert(db.CellInstArray(unit, db.Trans(x, y), *step, len(run.group()), 1))


def fet_row_gds(path, layers, rows=((0, "DAAAAD"),), end_shift=0, copies=1, empty_unit=False, nested_dummy=False):
    """A row cell 'mirror' holding one row per (y nm, pattern), placed `copies` times in the top cell;
    nested_dummy draws the dummy as the active unit placed inside it, as lsl::fet_unit does."""
    layout, top = new_layout()
    mirror = layout.create_cell("mirror")
    units = {"A": fet_unit_cell(layout, "row_fetunit", layers["ring_diff"], empty_unit),
             "D": fet_unit_cell(layout, "row_fetdummy", layers["ring_diff"], nested_dummy)}
    if nested_dummy:
        units["D"].insert(db.CellInstArray(units["A"].cell_index(), db.Trans()))
    for y, pattern in rows:
        place_row(mirror, units, y, pattern, end_shift)
    for copy in range(copies):
        top.insert(db.CellInstArray(mirror.cell_index(), db.Trans(0, copy * 4 * ROW_SPACING)))
    layout.write(str(path))
    return path


# ---- capacitor arrays ---------------------------------------------------------------------------

def test_full_dummy_ring_passes(tmp_path, layers):
    assert_pass(run_check(array_gds(tmp_path / "a.gds", layers), arrays=1))


def test_missing_ring_dummy_fails(tmp_path, layers):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", layers, drop={(0, 2)}), arrays=1), "empty grid position")


def test_active_unit_in_ring_fails(tmp_path, layers):
    gds = array_gds(tmp_path / "a.gds", layers, active={(ROWS - 1, 3)})
    assert_fail(run_check(gds, arrays=1), "17 of 18 outer positions")


def test_missing_dummy_row_fails(tmp_path, layers):
    gds = array_gds(tmp_path / "a.gds", layers, drop={(0, c) for c in range(COLS)})
    assert_fail(run_check(gds, arrays=1), "outer positions hold a dummy")


def test_array_count_mismatch_fails(tmp_path, layers):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", layers), arrays=2), "expected 2")


# ---- transistor rows ----------------------------------------------------------------------------

def test_row_with_end_dummies_passes(tmp_path, layers):
    code, out, _ = check_output(fet_row_gds(tmp_path / "f.gds", layers), fet_rows=1)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "fet row mirror y=0.3: units 6, dummies at ends: yes, pitch 1 um, largest gap 1 um" in out, out


@pytest.mark.parametrize("pattern, reason", [
    (".AAAAD", "ends are active and dummy"),
    ("DAAAAA", "ends are dummy and active"),
    ("DAA.AD", "gap 2 um exceeds 1.5x the pitch 1 um"),
])
def test_bad_row_fails(tmp_path, layers, pattern, reason):
    assert_fail(run_check(fet_row_gds(tmp_path / "f.gds", layers, rows=((0, pattern),)), fet_rows=1), reason)


def test_row_gap_just_past_limit_fails(tmp_path, layers):
    """The right dummy moved out one 5 nm grid step past 1.5x the pitch."""
    gds = fet_row_gds(tmp_path / "f.gds", layers, end_shift=505)
    assert_fail(run_check(gds, fet_rows=1), "gap 1.505 um exceeds 1.5x the pitch 1 um")


def test_row_gap_at_limit_passes(tmp_path, layers):
    assert_pass(run_check(fet_row_gds(tmp_path / "f.gds", layers, end_shift=500), fet_rows=1))


def test_row_of_two_fails(tmp_path, layers):
    gds = fet_row_gds(tmp_path / "f.gds", layers, rows=((0, "DD"),))
    assert_fail(run_check(gds, fet_rows=1), "2 unit(s), fewer than 3")


def test_row_of_three_passes(tmp_path, layers):
    assert_pass(run_check(fet_row_gds(tmp_path / "f.gds", layers, rows=((0, "DAD"),)), fet_rows=1))


def test_two_good_rows_in_one_cell_pass(tmp_path, layers):
    gds = fet_row_gds(tmp_path / "f.gds", layers, rows=((0, "DAAAAD"), (ROW_SPACING, "DAAAAD")))
    assert_pass(run_check(gds, fet_rows=1))


def test_cascode_row_without_end_dummy_fails(tmp_path, layers):
    gds = fet_row_gds(tmp_path / "f.gds", layers, rows=((0, "DAAAAD"), (ROW_SPACING, "DAAAA")))
    assert_fail(run_check(gds, fet_rows=1), "fet row mirror y=3.3: ends are dummy and active")


def test_rows_within_tolerance_are_one_row(tmp_path, layers):
    gds = fet_row_gds(tmp_path / "f.gds", layers, rows=((0, "DAAAAD"), (5, "DAAAAD")))
    assert_fail(run_check(gds, fet_rows=1), "two units at one x position")


def test_dummy_holding_the_active_unit_is_no_row(tmp_path, layers):
    assert_pass(run_check(fet_row_gds(tmp_path / "f.gds", layers, nested_dummy=True), fet_rows=1))


def test_row_cell_placed_twice_counts_once(tmp_path, layers):
    assert_pass(run_check(fet_row_gds(tmp_path / "f.gds", layers, copies=2), fet_rows=1))


@pytest.mark.parametrize("expected", [0, 2])
def test_fet_row_count_mismatch_fails(tmp_path, layers, expected):
    gds = fet_row_gds(tmp_path / "f.gds", layers)
    assert_fail(run_check(gds, fet_rows=expected), f"found 1 transistor row cell(s), expected {expected}")


def test_fet_unit_without_shapes_fails(tmp_path, layers):
    gds = fet_row_gds(tmp_path / "f.gds", layers, empty_unit=True)
    assert_fail(run_check(gds, fet_rows=1), "transistor unit cell 'row_fetunit' has no shapes")


@pytest.mark.parametrize("fet_rows", [None, "x", ""])
def test_missing_or_garbled_fet_rows_option_fails(tmp_path, layers, fet_rows):
    code, last = run_check(fet_row_gds(tmp_path / "f.gds", layers), fet_rows=fet_rows)
    assert code == 2 and "--fet-rows" in last, last


# ---- guard rings --------------------------------------------------------------------------------

def test_full_guard_ring_passes(tmp_path, layers):
    assert_pass(run_check(ring_gds(tmp_path / "r.gds", layers), rings="p:1"))


def test_cut_ring_fails(tmp_path, layers):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds", layers, cut_ring=True), rings="1"), "found 0 closed guard ring")


@pytest.mark.parametrize("past, code", [(5, 1), (-5, 0)])
def test_contact_gap_limit(tmp_path, layers, past, code):
    gap = round(structure.kit_gap("sky130") * 1000) + past  # one 5 nm grid step either side of the limit
    assert run_check(ring_gds(tmp_path / "r.gds", layers, contact_gap=gap), rings="1")[0] == code


def test_notched_ring_fails(tmp_path, layers):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds", layers, notch=True), rings="1"), "not a rectangular annulus")


def test_cut_conductor_fails(tmp_path, layers):
    gds = ring_gds(tmp_path / "r.gds", layers, cut_conductor=True)
    assert_fail(run_check(gds, rings="1"), "conductor does not close")


@pytest.mark.parametrize("nwell, rings, code", [(False, "n:1", 1), (True, "n:1", 0), (True, "p:1", 1)])
def test_ring_type(tmp_path, layers, nwell, rings, code):
    assert run_check(ring_gds(tmp_path / "r.gds", layers, nwell=nwell), rings=rings)[0] == code


def test_ring_count_mismatch_fails(tmp_path, layers):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds", layers), rings="2"), "expected 2")


# ---- inputs the check cannot run on -------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert_fail(run_check(tmp_path / "none.gds"), "not found")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    assert_fail(run_check(gds), "not readable")


def test_truncated_gds_fails(tmp_path, layers):
    gds = array_gds(tmp_path / "a.gds", layers)
    gds.write_bytes(gds.read_bytes()[:300])
    assert_fail(run_check(gds, arrays=1), "not readable")


def test_missing_top_cell_fails(tmp_path, layers):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", layers), arrays=1, cell="nosuch"), "nosuch")


def test_unknown_kit_fails(tmp_path, layers):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", layers), arrays=1, kit="nokit"), "unknown kit")


def test_kit_without_gds_key_fails(tmp_path, layers):
    (tmp_path / "checks").mkdir()
    (tmp_path / "kits").mkdir()
    for name in ("structure.py", "kitfacts.tcl"):
        shutil.copy(ROOT / "checks" / name, tmp_path / "checks" / name)
    (tmp_path / "kits" / "partial.tcl").write_text("set kit [dict create gds {ring_diff {65 44}} ring_contact_gap 1.0]\n")
    result = run_check(array_gds(tmp_path / "a.gds", layers), arrays=1, kit="partial", script=tmp_path / "checks" / "structure.py")
    assert_fail(result, "no key 'gds contact'")


def test_empty_required_layer_fails(tmp_path, layers):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", layers), arrays=1, rings="1"), "has no shapes")
