"""Tests of checks/structure.py on small synthetic GDS files drawn with the sky130 kit facts."""
import random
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


@pytest.fixture(scope="module")
def layers():
    return {key: structure.kit_layer("sky130", key) for key in structure.LAYER_KEYS}


def run_check(gds, arrays=0, rings="0", cell="top", kit="sky130", script=SCRIPT):
    args = [sys.executable, str(script), "--kit", kit, "--gds", str(gds), "--cell", cell,
            "--arrays", str(arrays), "--rings", rings]
    run = subprocess.run(args, capture_output=True, text=True)
    last = run.stdout.strip().splitlines()[-1] if run.stdout.strip() else run.stderr
    return run.returncode, last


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
