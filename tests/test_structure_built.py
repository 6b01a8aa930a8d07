"""Structure check on the built test cells of both kits.

Unchanged, flattened and renamed cells pass; single deletions that DRC and LVS pass, emptied dummies and
dummies wired as active units fail. The deletions of the seed 20261223 draw (tests/deletion_draw.py) that no
check caught are cases too, expected to fail where the check has no rule for them."""
import pytest

import builtcells as bc
import deletion_draw as draw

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
    ("sky130", "tgate_sw", delete_finger_poly(-1, "left"), ["(pfet, 2 fingers)", "left end finger", "not a dummy"]),
    ("sky130", "guardring_nfet", delete_ring_cuts(0, "right", "mcon"), ["mcon gap", "on the right side exceeds 1 um"]),
    ("sky130", "gate_inv", delete_ring_cuts(-1, "right", "mcon"), ["ring n", "mcon gap", "on the right side"]),
    ("sky130", "capcc_int1", delete_ring_cuts(0, "top", "mcon"), ["mcon gap", "on the top side exceeds 1 um"]),
    ("sky130", "capcc_int2", delete_ring_cuts(0, "top", "mcon"), ["mcon gap", "on the top side exceeds 1 um"]),
    ("sg13g2", "mirror_n112", delete_top_track(0), ["channel above fet row y=17.025", "track of net GC",
                                                     "has no shield track above it"]),
    ("sg13g2", "tgate_sw", delete_top_track(-1), ["channel above fet row y=18.535 (pfet", "track of net CLKB",
                                                   "has no shield track above it"]),
]


def delete_shape(layer, box):
    """Delete the one shape on a layer whose bounds are box (um, in the top cell's coordinates)."""
    def edit(layout, kit, top):
        pair = bc.structure.read_kit(kit).layers[layer]
        draw.delete_shape(layout, top, pair, bc.db.Polygon(bc.db.DBox(*box).to_itype(layout.dbu)))
    return edit


def centre(box):
    return f"({round((box[0] + box[2]) / 2, 4):g},{round((box[1] + box[3]) / 2, 4):g})"


def not_caught(reason):
    """Expected failure of a case the check has no rule for; only a passing verdict counts, so that an edit
    that cannot be made still fails the case."""
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


def ring_cut(number, kit, cell, cut, box, ring, gap):
    """A cut of a guard ring, missing alone."""
    reason = (f"one missing {cut} leaves a {gap} um run without cuts on the ring, inside the 1 um "
              "ring_contact_gap that the check allows")
    return pytest.param(kit, cell, delete_shape(cut, box), [ring, f"{cut} gap"], id=f"{kit}-{number:02d}-{cell}-{cut}",
                        marks=not_caught(reason))


def contact_cut(number, kit, cell, cut, box, cuts, joins):
    """One cut of a contact of several."""
    reason = (f"one of {cuts} {cut} cuts joining {joins}; the other {cuts - 1} still connect them, and the check "
              "has no rule on the number of cuts in a contact")
    return pytest.param(kit, cell, delete_shape(cut, box), [cut, centre(box)], id=f"{kit}-{number:02d}-{cell}-{cut}",
                        marks=not_caught(reason))


def metal(number, kit, cell, layer, box, reason):
    """A piece of a conductor."""
    return pytest.param(kit, cell, delete_shape(layer, box), [layer, centre(box)],
                        id=f"{kit}-{number:02d}-{cell}-{layer}", marks=not_caught(reason))


# Deletions of the seed 20261223 draw, 20 a kit, that neither this check, Magic's DRC nor signoff's drc and
# lvs caught: (kit, cell, edit, what the failure would name); numbered as in the draw's report. The draw ran
# on the first capcc_int1; its deletions there stand at the same unit and cut of the redrawn array, and its
# ring cut at the same place along the ring's bottom side. SKY130's tgate_sw has since been redrawn with one
# finger a side: its deletions stand at the same ring side and height, the same kind of contact (now of two
# cuts) and the same gate pad of the redrawn cell
DRAWN_DELETIONS = [
    ring_cut(1, "sky130", "tgate_sw", "mcon", (-0.13, 8.07, 0.04, 8.24), "ring n (-2.77,7.95;4.48,16.62)", 0.55),
    ring_cut(3, "sky130", "diffpair_in", "licon", (-1.39, 3.44, -1.22, 3.61), "ring p (-1.51,-1.87;16.17,9.26)", 0.51),
    contact_cut(4, "sky130", "diffpair_in", "licon", (0.06, 4.495, 0.23, 4.665), 7, "diffusion to li"),
    contact_cut(5, "sky130", "tgate_sw", "mcon", (1.41, 13.325, 1.58, 13.495), 2, "li to m1"),
    contact_cut(6, "sky130", "gate_nor2", "mcon", (3.83, 14.23, 4.0, 14.4), 11, "li to m1"),
    contact_cut(7, "sky130", "capcc_int1", "via3", (35.24, 59.24, 35.44, 59.44), 121, "a MIM top plate to m4"),
    contact_cut(8, "sky130", "capcc_int1", "via3", (33.24, 48.67, 33.44, 48.87), 121, "a MIM top plate to m4"),
    ring_cut(9, "sky130", "tgate_sw", "licon", (3.53, -1.75, 3.7, -1.58), "ring p (-1.51,-1.87;4.66,6.14)", 0.51),
    contact_cut(10, "sky130", "diffpair_in", "mcon", (4.01, 4.855, 4.18, 5.025), 7, "li to m1"),
    metal(11, "sky130", "tgate_sw", "m1", (1.02, 13.855, 1.33, 14.125),
          "trims 0.04 um off a gate pad whose mcon the transistor generator's own m1 still encloses; the nets and "
          "every shape the check judges stay as they were"),
    ring_cut(12, "sky130", "tgate_sw", "mcon", (-2.65, 10.4, -2.48, 10.57), "ring n (-2.77,7.95;4.48,16.62)", 0.55),
    contact_cut(13, "sky130", "capcc_int1", "via3", (18.32, 47.87, 18.52, 48.07), 121, "a MIM top plate to m4"),
    metal(15, "sky130", "diffpair_in", "m1", (13.505, 0.49, 13.645, 1.42),
          "the part of a stub that runs on past its via1 over two lower m2 tracks: no cut touches it, so no net "
          "changes, and the check judges nets, not dangling metal"),
    ring_cut(16, "sky130", "gate_inv", "mcon", (2.27, -1.75, 2.44, -1.58), "ring p (-1.51,-1.87;4.06,6.205)", 0.55),
    ring_cut(17, "sky130", "mirror_n112", "mcon", (18.985, -1.75, 19.155, -1.58), "ring p (-3.55,-1.87;21.17,17.73)",
             0.55),
    ring_cut(20, "sky130", "mirror_p112", "licon", (-3.43, 3.495, -3.26, 3.665), "ring n (-3.55,-1.87;24.77,18.21)",
             0.51),
    contact_cut(1, "sg13g2", "tgate_sw", "via1", (3.985, 5.045, 4.175, 5.235), 7, "m1 to m2"),
    contact_cut(2, "sg13g2", "diffpair_in", "via1", (3.815, 4.28, 4.005, 4.47), 6, "m1 to m2"),
    ring_cut(3, "sg13g2", "diffpair_in", "cont", (22.92, -1.655, 23.08, -1.495), "ring p (-1.305,-1.725;26.57,9.37)",
             0.52),
    ring_cut(4, "sg13g2", "diffpair_in", "cont", (26.34, 3.57, 26.5, 3.73), "ring p (-1.305,-1.725;26.57,9.37)", 0.52),
    contact_cut(7, "sg13g2", "capcc_int1", "vmim", (2.89, 68.34, 3.31, 68.76), 9, "a MIM top plate to m6"),
    metal(9, "sg13g2", "gate_nor2", "m1", (0.275, 3.45, 0.535, 3.61),
          "other m1 covers the shape wholly, so the layer's merged geometry does not change"),
    ring_cut(10, "sg13g2", "capcc_int1", "cont", (82.395, -1.385, 82.555, -1.225),
             "ring p (-4.495,-1.455;100.425,99.735)", 0.52),
    contact_cut(12, "sg13g2", "tgate_sw", "via1", (1.435, 15.775, 1.625, 15.965), 14, "m1 to m2"),
    contact_cut(13, "sg13g2", "capcc_int1", "vmim", (75.415, 30.78, 75.835, 31.2), 9, "a MIM top plate to m6"),
    ring_cut(14, "sg13g2", "gate_nor2", "cont", (3.18, 20.625, 3.34, 20.785), "ring n (-4.095,8.86;5.18,20.855)", 0.52),
    ring_cut(16, "sg13g2", "gate_inv", "cont", (-0.565, 8.42, -0.405, 8.58), "ring n (-3.475,8.35;3.87,17.325)", 0.52),
    ring_cut(17, "sg13g2", "mirror_n112", "cont", (51.82, 14.675, 51.98, 14.835),
             "ring p (-2.835,-1.725;52.05,22.055)", 0.52),
    contact_cut(19, "sg13g2", "diffpair_in", "via1", (10.535, 5.51, 10.725, 5.7), 6, "m1 to m2"),
    ring_cut(20, "sg13g2", "mirror_p112", "cont", (-2.765, 2.095, -2.605, 2.255), "ring n (-2.835,-1.725;28.25,18.315)",
             0.52),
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
@pytest.mark.parametrize("cell", ["capcc_int1", "capcc_int2", "diffpair_in", "mirror_n112", "tgate_sw"])
def test_renamed_dummy_cells_pass(built, tmp_path, kit, cell):
    def rename(layout, kit, top):
        assert bc.rename_cells(layout, r"_(cap|fet)dummy$", "spare_") > 0
    assert_pass(*bc.check(kit, edited(built, tmp_path, kit, cell, rename), cell))


@pytest.mark.parametrize("kit", bc.KITS)
@pytest.mark.parametrize("cell, fragments", [("capcc_int1", ["outer row 0 column 0", "holds no plate"]),
                                             ("capcc_int2", ["outer row 0 column 1", "is not a dummy"]),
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


@pytest.mark.parametrize("kit, cell, edit, fragments", DRAWN_DELETIONS)
def test_drawn_deletion_fails(built, tmp_path, kit, cell, edit, fragments):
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


def top_route_stack(kit):
    """Cut and metal layers of the via stack from a top-plate runner down to its track, the two metals
    themselves left out."""
    words = bc.structure.tcl_list(bc.structure.kit_fact(kit, "cap", "top_route"))
    route = dict(zip(words[::2], words[1::2]))
    facts = bc.structure.read_kit(kit)
    order = facts.conductors
    low, high = sorted((route["track"], route["runner"]), key=order.index)
    metals = order[order.index(low):order.index(high) + 1]
    cuts = [cut for below, cut, above in facts.connect
            if below in metals and above in metals and order.index(above) == order.index(below) + 1]
    return cuts + metals[1:-1]


def rewire_outer_plate_top(layout, kit, top):
    """Move the top-plate via stack of the bottom row's fourth plate from the tie track, the lowest of the
    channel it shares with the row above, onto the next track up that passes over the plate."""
    plates = bc.flat_region(layout, top, bc.layer(layout, kit, "mim"))
    boxes = sorted((p.bbox() for p in plates.each()), key=lambda b: (b.bottom, b.left))
    row = [b for b in boxes if b.bottom == boxes[0].bottom]
    above = min(b.bottom for b in boxes if b.bottom > row[0].top)
    plate = row[3]
    column = bc.db.Box(plate.left, row[0].top, plate.right, above)
    facts = bc.structure.read_kit(kit)
    words = bc.structure.tcl_list(bc.structure.kit_fact(kit, "cap", "top_route"))
    track_metal = dict(zip(words[::2], words[1::2]))["track"]
    stack = top_route_stack(kit)

    # Find the dummy's landing: the cut of the stack on the lowest track over the plate, outside the plates
    channel = bc.db.Box(row[0].left, row[0].top, row[-1].right, above)
    pieces = bc.flat_region(layout, top, bc.layer(layout, kit, track_metal)) & bc.db.Region(channel)
    tracks = sorted((p.bbox() for p in pieces.merged().each()
                     if p.bbox().width() > p.bbox().height() and p.bbox().left < plate.right
                     and p.bbox().right > plate.left), key=lambda b: b.bottom)
    tie = tracks[0]
    cut = bc.layer(layout, kit, stack[0])
    landing = (bc.flat_region(layout, top, cut) & bc.db.Region(column & tie) - plates).bbox()
    assert not landing.empty(), "the dummy's via sits on the lowest (tie) track"
    passing = [b for b in tracks[1:] if b.left <= landing.left and b.right >= landing.right]
    assert passing, "a signal track passes over the plate"

    # Move every cut and pad of the stack there
    window = landing.enlarged(400, 400)
    dy = passing[0].center().y - tie.center().y
    moved = sum(bc.move_inside(layout, top, bc.layer(layout, kit, name), window, dy) for name in stack)
    assert moved >= len([name for name in stack if name in facts.cuts]), moved


@pytest.mark.parametrize("kit", bc.KITS)
def test_end_finger_wired_as_active_fails(built, tmp_path, kit):
    gds = edited(built, tmp_path, kit, "diffpair_in", rewire_end_finger_gate)
    layout = bc.load(gds)
    assert any(c.name.endswith("_fetdummy") for c in layout.each_cell()), "the dummy cell keeps its name"
    assert_fail(*bc.check(kit, gds, "diffpair_in"), ["right end finger", "is not a dummy (gate on G"])


@pytest.mark.parametrize("kit, cell, net", [("sky130", "capcc_int1", "CSP_TOP"), ("sg13g2", "capcc_int1", "CIP_TOP"),
                                            ("sky130", "capcc_int2", "CIP_TOP"), ("sg13g2", "capcc_int2", "CIP_TOP")])
def test_outer_plate_wired_as_active_fails(built, tmp_path, kit, cell, net):
    gds = edited(built, tmp_path, kit, cell, rewire_outer_plate_top)
    assert_fail(*bc.check(kit, gds, cell), ["outer row 0 column 3", f"is not a dummy (top plate on {net}"])


# ---- the CMFB's band: its levels run in a channel above the array, shielded like the array's own -------

def delete_band_upper_shield(layout, kit, top):
    """Delete the tie track above the CMFB's levels, with the cuts that join it to the ring and the straps:
    the highest track on m2 inside the largest ring (the array's)."""
    outer, hole = max(bc.rings(layout, kit, top), key=lambda ring: ring[1].area())
    shield = bc.horizontal_tracks(layout, kit, top, "m2", hole)[-1]
    strip = bc.db.Box(outer.left, shield.bottom, outer.right, shield.top)
    for name in ("m2", "via1"):
        assert bc.delete_over(layout, top, bc.layer(layout, kit, name), strip) > 0


@pytest.mark.parametrize("kit", bc.KITS)
def test_cmfb_band_without_its_upper_shield_fails(built, tmp_path, kit):
    gds = edited(built, tmp_path, kit, "cmfb_sc", delete_band_upper_shield)
    assert_fail(*bc.check(kit, gds, "cmfb_sc"), ["track of net VCMFB", "has no shield track above it"])
