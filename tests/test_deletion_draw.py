"""Deletion draw (tests/deletion_draw.py).

A draw is repeatable, a deletion removes exactly one shape however the cell is built, and an input or check
output the draw cannot read is an error, never a catch or a pass."""
import json
from collections import Counter

import pytest

import builtcells as bc
import deletion_draw as dd

db = bc.db
KIT = "sky130"
LICON, LI, M1, NWELL, M1_LABEL = (66, 44), (67, 20), (68, 20), (64, 20), (68, 5)


# ---- synthetic layouts --------------------------------------------------------------------------

def synthetic(path, name="synth"):
    """A top cell holding a via cell through a unit cell placed twice alone and once as a 2 x 1 array, a
    top-level metal equal to one unit's metal, an n-well and a label. Returns the path."""
    layout = db.Layout()
    layout.dbu = 0.001
    index = {pair: layout.layer(*pair) for pair in (LICON, LI, M1, NWELL, M1_LABEL)}
    via = layout.create_cell("via")
    via.shapes(index[LICON]).insert(db.Box(0, 0, 170, 170))
    via.shapes(index[LI]).insert(db.Box(-50, -50, 220, 220))
    unit = layout.create_cell("unit")
    unit.insert(db.CellInstArray(via.cell_index(), db.Trans(0, 0)))
    unit.insert(db.CellInstArray(via.cell_index(), db.Trans(500, 0)))
    unit.shapes(index[M1]).insert(db.Box(-100, -100, 1000, 300))
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Trans.R90, 0, 2000)))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(3000, 0), db.Vector(1500, 0), db.Vector(0, 0), 2, 1))
    top.shapes(index[M1]).insert(db.Box(-100, -100, 1000, 300))
    top.shapes(index[NWELL]).insert(db.Box(-500, -500, 7000, 3000))
    top.shapes(index[M1_LABEL]).insert(db.Text("A", db.Trans(100, 100)))
    layout.write(str(path))
    return path


def contents(path, cell):
    """Counter of every shape and text under the cell, flat, by GDS layer and geometry."""
    layout = bc.load(path)
    top = layout.cell(cell)
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            geometry = it.trans() * (shape.text if shape.is_text() else shape.polygon)
            found[(info.layer, info.datatype, str(geometry))] += 1
            it.next()
    return found


def assert_one_shape_gone(before, after, deletion):
    gone = before - after
    assert gone == Counter({(*deletion.pair, str(deletion.polygon)): 1}), gone
    assert not after - before, after - before


# ---- exactly one shape goes ---------------------------------------------------------------------

def test_each_synthetic_shape_goes_alone(tmp_path):
    gds = synthetic(tmp_path / "synth.gds")
    before = contents(gds, "synth")
    deletions = dd.draw(KIT, {"synth": gds}, ["synth"], 1, 21)
    assert len(deletions) == 21 == sum(n for (l, d, _), n in before.items() if (l, d) in (LICON, LI, M1))
    for number, deletion in enumerate(deletions):
        print(f"deleting {deletion.layer} at {deletion.position()}", flush=True)
        out = dd.edit(gds, deletion, tmp_path / f"edit{number}.gds")
        assert_one_shape_gone(before, contents(out, "synth"), deletion)


def test_one_of_two_equal_shapes_goes(tmp_path):
    gds = synthetic(tmp_path / "synth.gds")
    before = contents(gds, "synth")
    metal = db.Polygon(db.Box(-100, -100, 1000, 300))
    assert before[(*M1, str(metal))] == 2
    deletion = dd.Deletion(KIT, "synth", "m1", M1, metal, 0.001)
    out = dd.edit(gds, deletion, tmp_path / "edit.gds")
    assert_one_shape_gone(before, contents(out, "synth"), deletion)
    assert dd.covered(gds, out, deletion)


def test_a_shape_of_its_own_is_not_covered(tmp_path):
    gds = synthetic(tmp_path / "synth.gds")
    deletion = dd.Deletion(KIT, "synth", "licon", LICON, db.Polygon(db.Box(3000, 0, 3170, 170)), 0.001)
    assert not dd.covered(gds, dd.edit(gds, deletion, tmp_path / "edit.gds"), deletion)


@pytest.mark.parametrize("kit", bc.KITS)
def test_each_drawn_deletion_of_built_cells_removes_one_shape(built, tmp_path, kit):
    gds_of = {cell: built(kit, cell) for cell in bc.CELLS}
    for number, deletion in enumerate(dd.draw(kit, gds_of, list(bc.CELLS), 5, 8)):
        print(f"deleting {deletion.layer} at {deletion.position()} from {deletion.cell} ({kit})", flush=True)
        out = dd.edit(gds_of[deletion.cell], deletion, tmp_path / f"edit{number}.gds")
        assert_one_shape_gone(contents(gds_of[deletion.cell], deletion.cell), contents(out, deletion.cell), deletion)


# ---- repeatable draws ---------------------------------------------------------------------------

def keys(deletions):
    return [(d.cell, d.pair, str(d.polygon)) for d in deletions]


def test_same_seed_same_synthetic_draw(tmp_path):
    gds = {"synth": synthetic(tmp_path / "synth.gds")}
    first = keys(dd.draw(KIT, gds, ["synth"], 7, 10))
    assert first == keys(dd.draw(KIT, gds, ["synth"], 7, 10))
    assert first != keys(dd.draw(KIT, gds, ["synth"], 8, 10))


@pytest.mark.parametrize("kit", bc.KITS)
def test_same_seed_same_draw_from_a_fresh_build(built, tmp_path, kit):
    cells = ["gate_inv", "guardring_nfet", "mirror_n112"]
    first = keys(dd.draw(kit, {cell: built(kit, cell) for cell in cells}, cells, 20261223, 6))
    fresh = {cell: bc.build(kit, cell, tmp_path) for cell in cells}
    assert keys(dd.draw(kit, fresh, cells, 20261223, 6)) == first
    assert keys(dd.draw(kit, fresh, cells, 20261224, 6)) != first


def test_draw_takes_every_shape_and_no_more(tmp_path):
    gds = {"synth": synthetic(tmp_path / "synth.gds")}
    assert len(set(keys(dd.draw(KIT, gds, ["synth"], 3, 21)))) == 20  # the two equal metals are one key
    with pytest.raises(dd.DrawError, match="fewer shapes"):
        dd.draw(KIT, gds, ["synth"], 3, 22)


# ---- inputs the draw cannot use -----------------------------------------------------------------

def test_a_draw_of_no_deletions_is_refused(tmp_path):
    with pytest.raises(dd.DrawError, match="at least one"):
        dd.draw(KIT, {"synth": synthetic(tmp_path / "synth.gds")}, ["synth"], 1, 0)


@pytest.mark.parametrize("count, accepted", [("0", False), ("1", True), ("-1", False), ("two", False)])
def test_per_kit_count(count, accepted):
    if accepted:
        assert dd.parse_args(["--seed", "1", "--per-kit", count]).per_kit == int(count)
    else:
        with pytest.raises(SystemExit):
            dd.parse_args(["--seed", "1", "--per-kit", count])


def test_an_unknown_kit_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        dd.parse_args(["--seed", "1", "--per-kit", "1", "--kits", "nokit"])
    with pytest.raises(dd.DrawError, match="nokit"):
        dd.draw("nokit", {"synth": synthetic(tmp_path / "synth.gds")}, ["synth"], 1, 1)


def test_a_cell_not_in_the_gds_is_refused(tmp_path):
    with pytest.raises(dd.DrawError, match="cell other not in"):
        dd.draw(KIT, {"other": synthetic(tmp_path / "synth.gds")}, ["other"], 1, 1)


def test_a_cell_without_drawn_shapes_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(*NWELL)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(dd.DrawError, match="no shapes on its drawn layers"):
        dd.draw(KIT, {"empty": tmp_path / "empty.gds"}, ["empty"], 1, 1)


def test_a_shape_that_is_not_there_is_an_error(tmp_path):
    gds = synthetic(tmp_path / "synth.gds")
    missing = dd.Deletion(KIT, "synth", "m1", M1, db.Polygon(db.Box(0, 0, 10, 10)), 0.001)
    with pytest.raises(dd.DrawError, match="no shape"):
        dd.edit(gds, missing, tmp_path / "edit.gds")


def test_structure_check_that_stops_is_an_error(tmp_path):
    with pytest.raises(dd.DrawError, match="structure check stopped"):
        dd.structure_verdict(KIT, tmp_path / "missing.gds", "gate_inv")


# ---- reading Magic's DRC ------------------------------------------------------------------------

def test_magic_count_and_rules_are_read():
    output = "Reading...\nmagic_drc gate_inv 3\n3 x Metal1 width < 0.14um (met1.1)\n"
    assert dd.read_magic_drc(output, "gate_inv") == (3, "3 x Metal1 width < 0.14um (met1.1)")


@pytest.mark.parametrize("output", ["", "magic_drc gate_nor2 0\n", "magic_drc gate_inv many\n",
                                    "magic_drc gate_inv 0\nmagic_drc gate_inv 1\n"])
def test_garbled_magic_output_is_an_error(output):
    with pytest.raises(dd.DrawError, match="no count"):
        dd.read_magic_drc(output, "gate_inv")


@pytest.mark.parametrize("count, baseline, caught", [(1, 0, True), (0, 1, False), (0, 0, False), (3, 2, True)])
def test_magic_catches_only_more_errors_than_unedited(count, baseline, caught):
    assert dd.magic_verdict(count, "", baseline).caught is caught


def test_magic_drc_of_built_cell_and_an_added_narrow_metal(built, tmp_path):
    gds = built(KIT, "gate_inv")
    assert dd.magic_drc(KIT, gds, "gate_inv", tmp_path)[0] == 0
    layout = bc.load(gds)
    layout.cell("gate_inv").shapes(bc.layer(layout, KIT, "m1")).insert(db.Box(-5000, -5000, -4950, -4000))
    count, rules = dd.magic_drc(KIT, bc.save(layout, tmp_path / "narrow.gds"), "gate_inv", tmp_path)
    assert count > 0 and "met1" in rules.lower(), rules


def test_magic_drc_of_a_missing_cell_is_an_error(built, tmp_path):
    with pytest.raises(dd.DrawError, match="Magic DRC of other"):
        dd.magic_drc(KIT, built(KIT, "gate_inv"), "other", tmp_path)


# ---- reading signoff's report -------------------------------------------------------------------

CELLS = ["gate_inv", "gate_nand2"]
PASSED = {"name": "gate_inv", "status": "pass", "text": "no violation"}


def signoff_report(path, drc=(PASSED,), lvs=(PASSED,), digest="abc", other="pass"):
    """A report.json with the given items of gate_inv and a gate_nand2 item of status other in each check."""
    checks = {check: {"items": [dict(i) for i in items] + [{"name": "gate_nand2", "status": other, "text": ""}]}
              for check, items in (("drc", drc), ("lvs", lvs))}
    path.write_text(json.dumps({"inputs": {"build/sky130/gds/gate_inv.gds": digest}, "checks": checks}))
    return path


def read(path):
    return dd.read_signoff_report(path, "build/sky130/gds/gate_inv.gds", "abc", "gate_inv", CELLS)


def test_signoff_passes_are_read(tmp_path):
    found = read(signoff_report(tmp_path / "r.json"))
    assert not found["drc"].caught and not found["lvs"].caught


def test_signoff_failed_rules_and_lvs_are_caught(tmp_path):
    rules = [{"name": "gate_inv/m1.4", "status": "fail", "text": "KLayout: 8 of 'm1.4'"},
             {"name": "gate_inv/met1.4", "status": "fail", "text": "Magic: 34 of 'met1.4'"}]
    lvs = [{"name": "gate_inv", "status": "fail", "text": "2 nets differ"}]
    found = read(signoff_report(tmp_path / "r.json", drc=rules, lvs=lvs))
    assert found["drc"].caught and "gate_inv/m1.4" in found["drc"].text and "gate_inv/met1.4" in found["drc"].text
    assert found["lvs"].caught and found["lvs"].text == "gate_inv: 2 nets differ"


@pytest.mark.parametrize("drc, other, message", [
    ([{"name": "gate_inv", "status": "error", "text": "klayout crashed"}], "pass", "error: klayout crashed"),
    ([{"name": "gate_inv/m1.4", "status": "fail", "text": ""}, {"name": "gate_inv/x", "status": "n/a", "text": ""}],
     "pass", "n/a"),
    ([], "pass", "no drc item for gate_inv"),
    ([{"name": "gate_inverter", "status": "pass", "text": ""}], "pass", "no drc item for gate_inv"),
    ([PASSED], "fail", "fails on unedited cells gate_nand2"),
])
def test_undecided_signoff_items_are_errors(tmp_path, drc, other, message):
    found = read(signoff_report(tmp_path / "r.json", drc=drc, other=other))
    assert isinstance(found["drc"], dd.DrawError) and message in str(found["drc"]), found["drc"]
    if other == "pass":
        assert not found["lvs"].caught, "an undecided drc leaves lvs its own verdict"


@pytest.mark.parametrize("text", [None, "", "{not json", '{"inputs": {}}', '{"inputs": [], "checks": {}}'])
def test_missing_or_garbled_signoff_report_is_an_error(tmp_path, text):
    path = tmp_path / "r.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(dd.DrawError, match="unreadable|did not judge"):
        read(path)


def test_a_report_of_another_gds_is_an_error(tmp_path):
    with pytest.raises(dd.DrawError, match="did not judge the edited"):
        read(signoff_report(tmp_path / "r.json", digest="other"))
