"""Structure check on the built test cells of both kits.

Unchanged, flattened and renamed cells pass; single deletions that DRC and LVS pass, emptied dummies and
dummies wired as active units fail."""
import pytest

import builtcells as bc

# ---- edits --------------------------------------------------------------------------------------


def row_end_gate(layout, kit, top, row, end):
    """Box of the gate at one end ('left' or 'right') of a row (0 lowest, -1 highest)."""
    found = bc.rows_of_gates(bc.gates(layout, kit, top))[row]
    return found[0] if end == "left" else found[-1]


def delete_finger_poly(row, end):
    """Delete the poly of the finger at one end of a row."""
    def edit(layout, kit, top):
        gate = row_end_gate(layout, kit, top, row, end)
        poly = bc.layer(layout, kit, "poly")
        finger = bc.flat_region(layout, top, poly).interacting(bc.db.Region(gate)).bbox()
        assert bc.delete_over(layout, top, poly, finger) > 0
    return edit


def delete_ring_cuts(ring, side, cut):
    """Delete one cut level of a guard ring's side (ring 0 lowest, -1 highest)."""
    def edit(layout, kit, top):
        outer, hole = bc.rings(layout, kit, top)[ring]
        assert bc.delete_inside(layout, top, bc.layer(layout, kit, cut), bc.side_strip(outer, hole, side)) > 0
    return edit


def delete_top_track(ring):
    """Delete the highest track on the channel metal inside a guard ring (ring 0 lowest, -1 highest)."""
    def edit(layout, kit, top):
        _, hole = bc.rings(layout, kit, top)[ring]
        track = bc.horizontal_tracks(layout, kit, top, "m2", hole)[-1]
        assert bc.delete_inside(layout, top, bc.layer(layout, kit, "m2"), track.enlarged(1, 1)) > 0
    return edit


# Single deletions that DRC and LVS pass: (kit, cell, edit, what the failure names)
DELETIONS = [
    ("sky130", "mirror_n112", delete_finger_poly(0, "right"), ["fet row y=4.33", "right end finger", "not a dummy"]),
    ("sky130", "gate_nor2", delete_finger_poly(0, "right"), ["(nfet, 3 fingers)", "right end finger", "not a dummy"]),
    ("sky130", "mirror_p112", delete_finger_poly(0, "right"), ["fet row y=4.51", "right end finger", "not a dummy"]),
    ("sky130", "tgate_sw", delete_finger_poly(-1, "left"), ["(pfet, 3 fingers)", "left end finger", "not a dummy"]),
    ("sky130", "guardring_nfet", delete_ring_cuts(0, "right", "mcon"), ["mcon gap", "on the right side exceeds 1 um"]),
    ("sky130", "gate_inv", delete_ring_cuts(-1, "right", "mcon"), ["ring n", "mcon gap", "on the right side"]),
    ("sky130", "capcc_int1", delete_ring_cuts(0, "top", "mcon"), ["mcon gap", "on the top side exceeds 1 um"]),
    ("sg13g2", "mirror_n112", delete_top_track(0), ["channel above fet row y=17.025", "track of net GC",
                                                     "has no shield track above it"]),
    ("sg13g2", "tgate_sw", delete_top_track(-1), ["channel above fet row y=18.535 (pfet", "track of net CLKB",
                                                   "has no shield track above it"]),
]


def edited(built, tmp_path, kit, cell, edit):
    """A copy of the built cell with one edit made; returns its path."""
    layout = bc.load(built(kit, cell))
    edit(layout, kit, layout.cell(cell))
    return bc.save(layout, tmp_path / f"{cell}.gds")


def assert_pass(code, output):
    assert code == 0 and bc.verdict(output) == "structure: PASS", output


def assert_fail(code, output, fragments):
    last = bc.verdict(output)
    assert code == 1 and last.startswith("structure: FAIL"), output
    for fragment in fragments:
        assert fragment in last, f"'{fragment}' not in: {last}"


# ---- unchanged, flattened and renamed cells pass ------------------------------------------------

@pytest.mark.parametrize("kit", bc.KITS)
@pytest.mark.parametrize("cell", bc.CELLS)
def test_built_cell_passes(built, kit, cell):
    assert_pass(*bc.check(kit, built(kit, cell), cell))


@pytest.mark.parametrize("kit", bc.KITS)
@pytest.mark.parametrize("cell", bc.CELLS)
def test_flattened_cell_passes(built, tmp_path, kit, cell):
    gds = edited(built, tmp_path, kit, cell, lambda layout, kit, top: bc.flatten_all(layout, top))
    assert len(list(bc.load(gds).each_cell())) == 1
    assert_pass(*bc.check(kit, gds, cell))


@pytest.mark.parametrize("kit", bc.KITS)
@pytest.mark.parametrize("cell", ["capcc_int1", "diffpair_in", "mirror_n112", "tgate_sw"])
def test_renamed_dummy_cells_pass(built, tmp_path, kit, cell):
    def rename(layout, kit, top):
        assert bc.rename_cells(layout, r"_(cap|fet)dummy$", "spare_") > 0
    assert_pass(*bc.check(kit, edited(built, tmp_path, kit, cell, rename), cell))


@pytest.mark.parametrize("kit", bc.KITS)
@pytest.mark.parametrize("cell, fragments", [("capcc_int1", ["outer row 0 column 0", "holds no plate"]),
                                             ("diffpair_in", ["left end finger", "is not a dummy"])])
def test_emptied_dummy_cells_fail(built, tmp_path, kit, cell, fragments):
    def empty(layout, kit, top):
        dummies = [c for c in layout.each_cell() if c.name.endswith(("_capdummy", "_fetdummy"))]
        assert dummies
        for dummy in dummies:
            dummy.clear()
    assert_fail(*bc.check(kit, edited(built, tmp_path, kit, cell, empty), cell), fragments)


# ---- deletions ----------------------------------------------------------------------------------

@pytest.mark.parametrize("kit, cell, edit, fragments", DELETIONS,
                         ids=[f"{kit}-{cell}" for kit, cell, _, _ in DELETIONS])
def test_deletion_fails(built, tmp_path, kit, cell, edit, fragments):
    assert_fail(*bc.check(kit, edited(built, tmp_path, kit, cell, edit), cell), fragments)


# ---- dummies wired as active units, their cells keeping the dummy's name ------------------------

def rewire_end_finger_gate(layout, kit, top):
    """Move the right-end dummy's gate via of the lowest row from the tie track onto its neighbour's
    gate track."""
    row = bc.rows_of_gates(bc.gates(layout, kit, top))[0]
    poly = bc.flat_region(layout, top, bc.layer(layout, kit, "poly"))
    _, hole = bc.rings(layout, kit, top)[0]
    band_top = max(poly.interacting(bc.db.Region(g)).bbox().top for g in row)
    via = bc.layer(layout, kit, "via1")
    pitch = row[1].center().x - row[0].center().x

    def gate_via(gate):
        window = bc.db.Box(gate.center().x - pitch // 2, band_top, gate.center().x + pitch // 2, hole.top)
        return bc.flat_region(layout, top, via).interacting(bc.db.Region(window)).bbox() & window

    dummy, neighbour = gate_via(row[-1]), gate_via(row[-2])
    assert bc.move_inside(layout, top, via, dummy, neighbour.center().y - dummy.center().y) > 0


def rewire_outer_plate_top(layout, kit, top):
    """Move the top-plate via of the bottom row's fourth plate from the tie track onto the next track up."""
    plates = bc.flat_region(layout, top, bc.layer(layout, kit, "mim"))
    boxes = sorted((p.bbox() for p in plates.each()), key=lambda b: (b.bottom, b.left))
    row = [b for b in boxes if b.bottom == boxes[0].bottom]
    above = min(b.bottom for b in boxes if b.bottom > row[0].top)
    channel = bc.db.Box(row[0].left, row[0].top, row[-1].right, above)
    metal, via = {"sky130": ("m3", "via3"), "sg13g2": ("m5", "via5")}[kit]
    tracks = bc.horizontal_tracks(layout, kit, top, metal, channel)
    plate = row[3]
    # Take only the cuts outside the plates: on SKY130 the same layer also contacts the top plates
    own = bc.db.Region(bc.db.Box(plate.left, row[0].top, plate.right, above)) - plates
    mine = (bc.flat_region(layout, top, bc.layer(layout, kit, via)) & own).bbox()
    assert mine.center().y == tracks[0].center().y, "the dummy's via sits on the lowest (tie) track"
    assert bc.move_inside(layout, top, bc.layer(layout, kit, via), mine.enlarged(1, 1),
                          tracks[1].center().y - tracks[0].center().y) > 0


@pytest.mark.parametrize("kit", bc.KITS)
def test_end_finger_wired_as_active_fails(built, tmp_path, kit):
    gds = edited(built, tmp_path, kit, "diffpair_in", rewire_end_finger_gate)
    layout = bc.load(gds)
    assert any(c.name.endswith("_fetdummy") for c in layout.each_cell()), "the dummy cell keeps its name"
    assert_fail(*bc.check(kit, gds, "diffpair_in"), ["right end finger", "is not a dummy (gate on G"])


@pytest.mark.parametrize("kit", bc.KITS)
def test_outer_plate_wired_as_active_fails(built, tmp_path, kit):
    gds = edited(built, tmp_path, kit, "capcc_int1", rewire_outer_plate_top)
    assert_fail(*bc.check(kit, gds, "capcc_int1"), ["outer row 0 column 3", "is not a dummy (top plate on CSP_TOP"])
