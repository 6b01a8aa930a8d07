"""Structure check on synthetic layouts.

Small layouts drawn in the SKY130 kit's layers by tests/sketch.py, each just inside or past one rule."""
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import sketch as sk
from sketch import Sketch, cap_array, fet_row

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "structure.py"
GAP_LIMIT = round(sk.KIT.gap_limit * 1000)  # nm
GRID = round(sk.KIT.grid * 1000)  # nm


def check_output(gds, arrays=0, fet_rows=0, lone_fets=0, rings="0", cell="top", kit="sky130", script=SCRIPT):
    """Exit code and output of the check; an option given as None is left out."""
    args = [sys.executable, str(script), "--kit", kit, "--gds", str(gds), "--cell", cell]
    for option, value in (("--arrays", arrays), ("--fet-rows", fet_rows), ("--lone-fets", lone_fets), ("--rings", rings)):
        if value is not None:
            args += [option, str(value)]
    run = subprocess.run(args, capture_output=True, text=True)
    return run.returncode, run.stdout, run.stderr


def run_check(gds, **options):
    """Exit code and the last line of the check (its verdict, or argparse's complaint)."""
    code, out, err = check_output(gds, **options)
    return code, out.strip().splitlines()[-1] if out.strip() else err


def assert_pass(result):
    assert result == (0, "structure: PASS"), result


def assert_fail(result, *reasons):
    code, last = result
    assert code == 1 and last.startswith("structure: FAIL"), last
    for reason in reasons:
        assert reason in last, f"'{reason}' not in: {last}"


def row_gds(path, pattern="DAAAAD", ring=True, **options):
    """One transistor row in a p-tap ring."""
    sketch = Sketch()
    fet_row(sketch, 0, pattern, **options)
    if ring:
        sketch.ring()
    return sketch.write(path)


def array_gds(path, rows=5, cols=6, ring=True, **options):
    """A rows x cols MIM array in a p-tap ring, or with only the strap that joins its tie tracks."""
    sketch = Sketch()
    cap_array(sketch, rows, cols, **options)
    if ring:
        sketch.ring()
    else:
        sketch.tie_strap()
    return sketch.write(path)


def ring_gds(path, **options):
    """A guard ring around one row, so that the ring has something inside."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAD")
    sketch.ring(**options)
    return sketch.write(path)


ROW = {"fet_rows": 1, "rings": "p:1"}
ARRAY = {"arrays": 1, "rings": "p:1"}
RING = {"fet_rows": 1, "rings": "1"}


# ---- guard rings --------------------------------------------------------------------------------

def test_full_guard_ring_passes(tmp_path):
    code, out, _ = check_output(ring_gds(tmp_path / "r.gds"), fet_rows=1, rings="p:1")
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert re.search(r"ring p \(.*\) on VSS: largest licon gap 0.17 um, mcon gap 0.17 um \(limit 1 um\)", out), out


def test_cut_ring_fails(tmp_path):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds", cut_tap=True), **RING), "found 0 closed guard ring(s), expected 1")


@pytest.mark.parametrize("cut", sk.KIT.ring_cuts)
@pytest.mark.parametrize("past, code", [(GRID, 1), (0, 0), (-GRID, 0)])
def test_contact_gap_limit(tmp_path, cut, past, code):
    gds = ring_gds(tmp_path / "r.gds", gaps={(cut, "bottom"): [(5, GAP_LIMIT + past)]})
    result = run_check(gds, **RING)
    assert result[0] == code, result
    if code:
        assert_fail(result, f"{cut} gap {(GAP_LIMIT + past) / 1000:g} um on the bottom side exceeds 1 um")


@pytest.mark.parametrize("first, second, side", [("bottom", "right", "right"), ("right", "bottom", "bottom")])
def test_ring_names_its_worst_side(tmp_path, first, second, side):
    """Two sides over the limit, the larger gap on either: the larger one is reported."""
    gds = ring_gds(tmp_path / "r.gds", gaps={("mcon", first): [(3, 1200)], ("mcon", second): [(3, 1500)]})
    assert_fail(run_check(gds, **RING), f"mcon gap 1.5 um on the {side} side")


@pytest.mark.parametrize("gaps", [[(2, 1200), (8, 1500)], [(2, 1500), (8, 1200)]])
def test_ring_side_names_its_largest_gap(tmp_path, gaps):
    gds = ring_gds(tmp_path / "r.gds", gaps={("licon", "top"): gaps})
    assert_fail(run_check(gds, **RING), "licon gap 1.5 um on the top side")


def test_missing_cut_level_fails(tmp_path):
    gds = ring_gds(tmp_path / "r.gds", gaps={("mcon", side): [(0, 100000)] for side in ("bottom", "top", "left", "right")})
    assert_fail(run_check(gds, **RING), "mcon gap")


def test_notched_ring_fails(tmp_path):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds", notch=True), **RING), "not a rectangular annulus")


@pytest.mark.parametrize("conductor", sk.KIT.ring_conductors)
def test_open_conductor_fails(tmp_path, conductor):
    gds = ring_gds(tmp_path / "r.gds", open_level=conductor)
    assert_fail(run_check(gds, **RING), f"{conductor} does not close around the ring")


@pytest.mark.parametrize("kind, rings, code", [("p", "n:1", 1), ("n", "n:1", 0), ("n", "p:1", 1), ("p", "p:1", 0)])
def test_ring_type(tmp_path, kind, rings, code):
    assert run_check(ring_gds(tmp_path / "r.gds", kind=kind), fet_rows=1, rings=rings)[0] == code


def test_ring_count_mismatch_fails(tmp_path):
    assert_fail(run_check(ring_gds(tmp_path / "r.gds"), fet_rows=1, rings="2"), "found 1 closed guard ring(s), expected 2")


# ---- transistor rows ----------------------------------------------------------------------------

def test_row_with_end_dummies_passes(tmp_path):
    code, out, _ = check_output(row_gds(tmp_path / "f.gds"), **ROW)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "fet row y=0.5 (nfet, 6 fingers): pitch 1 um, widest 1 um, 2 dummies (ends: yes), tie net VSS" in out, out
    assert "channel above fet row y=0.5 (nfet, 6 fingers): 3 tracks, nets bottom to top VSS G VSS" in out, out
    assert "channel below fet row y=0.5 (nfet, 6 fingers): 4 tracks, nets bottom to top VSS D S VSS" in out, out


@pytest.mark.parametrize("pattern, reasons", [
    (".AAAAD", ["(nfet, 5 fingers): left end finger at x=1.3 is not a dummy", "gate on G, source on S, drain on D",
                "the ring is on VSS"]),
    ("DAAAAA", ["right end finger at x=5.3 is not a dummy"]),
    ("DAAAAg", ["right end finger at x=5.3 is not a dummy (gate on G; the ring is on VSS)"]),
    ("sAAAAD", ["left end finger at x=0.3 is not a dummy (source on (unnamed"]),
    ("DAA.AD", ["fingers at x=2.3 and x=4.3 are 2 um apart, off the row's pitch 1 um"]),
])
def test_bad_row_fails(tmp_path, pattern, reasons):
    assert_fail(run_check(row_gds(tmp_path / "f.gds", pattern), **ROW), *reasons)


@pytest.mark.parametrize("shift, code", [(2 * GRID, 1), (GRID, 0), (-GRID, 0)])
def test_row_pitch_limit(tmp_path, shift, code):
    """The right dummy moved out by one and two grid steps: one step is within the pitch rule."""
    xs = [i * sk.PITCH for i in range(5)] + [5 * sk.PITCH + shift]
    result = run_check(row_gds(tmp_path / "f.gds", xs=xs), **ROW)
    assert result[0] == code, result
    if code:
        assert_fail(result, f"are {(sk.PITCH + shift) / 1000:g} um apart, off the row's pitch 1 um")


@pytest.mark.parametrize("xs, widest", [
    ([0, 1000, 2300, 3300, 4900, 5900], "fingers at x=3.6 and x=5.2 are 1.6 um apart"),
    ([0, 1600, 2600, 4200, 5500, 6500], "fingers at x=0.3 and x=1.9 are 1.6 um apart"),
])
def test_row_names_its_widest_spacing(tmp_path, xs, widest):
    assert_fail(run_check(row_gds(tmp_path / "f.gds", xs=xs), **ROW), widest)


def test_row_of_two_fails(tmp_path):
    assert_fail(run_check(row_gds(tmp_path / "f.gds", "DD"), **ROW), "2 fingers, fewer than 3")


def test_row_of_three_passes(tmp_path):
    assert_pass(run_check(row_gds(tmp_path / "f.gds", "DAD"), **ROW))


def test_row_without_ring_fails(tmp_path):
    assert_fail(run_check(row_gds(tmp_path / "f.gds", ring=False), fet_rows=1), "no guard ring around it")


def test_two_rows_pass(tmp_path):
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    fet_row(sketch, 4500, "DAAD", width=2000)
    sketch.ring()
    assert_pass(run_check(sketch.write(tmp_path / "f.gds"), fet_rows=2, rings="p:1"))


def test_cascode_row_without_end_dummy_fails(tmp_path):
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    fet_row(sketch, 4500, "DAAA", width=2000)
    sketch.ring()
    assert_fail(run_check(sketch.write(tmp_path / "f.gds"), fet_rows=2, rings="p:1"),
                "fet row y=5.5 (nfet, 4 fingers): right end finger at x=3.3 is not a dummy")


def test_finger_of_another_width_is_no_row_member(tmp_path):
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    fet_row(sketch, 4500, "A", width=1500)
    sketch.ring()
    gds = sketch.write(tmp_path / "f.gds")
    assert_fail(run_check(gds, **ROW), "found 1 lone transistor(s), expected 0")
    assert_pass(run_check(gds, fet_rows=1, lone_fets=1, rings="p:1"))


@pytest.mark.parametrize("expected", [0, 2])
def test_fet_row_count_mismatch_fails(tmp_path, expected):
    gds = row_gds(tmp_path / "f.gds")
    assert_fail(run_check(gds, fet_rows=expected, rings="p:1"), f"found 1 transistor row(s), expected {expected}")


@pytest.mark.parametrize("option, value", [("fet_rows", None), ("fet_rows", "x"), ("lone_fets", None),
                                           ("lone_fets", "-1"), ("arrays", ""), ("rings", "q:1")])
def test_missing_or_garbled_option_fails(tmp_path, option, value):
    code, out, err = check_output(row_gds(tmp_path / "f.gds"), **dict(ROW, **{option: value}))
    assert code == 2 and f"--{option.replace('_', '-')}" in err, err


# ---- channels and shield tracks -----------------------------------------------------------------

@pytest.mark.parametrize("high, reason", [
    (("VSS", "G"), "channel above fet row y=0.5 (nfet, 6 fingers): track of net G at y=2.55 (m2) has no shield track above it"),
    (("G", "VSS"), "track of net G at y=2.05 (m2) has no shield track below it"),
    (("VSS", "G", "H"), "track of net H at y=3.05 (m2) has no shield track above it"),
    (("VSS", "H", "G"), "track of net G at y=3.05 (m2) has no shield track above it"),
])
def test_gate_channel_without_shield_fails(tmp_path, high, reason):
    assert_fail(run_check(row_gds(tmp_path / "f.gds", high=high), **ROW), reason)


def test_source_channel_without_shield_fails(tmp_path):
    gds = row_gds(tmp_path / "f.gds", low=("VSS", "S", "D"))
    assert_fail(run_check(gds, **ROW), "channel below fet row y=0.5 (nfet, 6 fingers): track of net D at y=-1.6 (m2) "
                                       "has no shield track below it")


def test_shields_between_signal_tracks_pass(tmp_path):
    """The rule is about shields at the edges, whatever the order of the tracks between them."""
    assert_pass(run_check(row_gds(tmp_path / "f.gds", high=("VSS", "G", "VSS", "H", "VSS")), **ROW))


def test_broken_shield_fails(tmp_path):
    """The top shield of the gate channel with a 0.4 um hole between two stubs, its halves joined over it on
    the next metal clear of the stubs: the gate track is exposed along the hole."""
    gds = row_gds(tmp_path / "f.gds", shield_hole=(("VSS", 3050), (1600, 2000)))
    assert_fail(run_check(gds, **ROW), "track of net G at y=2.55 (m2) has no shield track above it along 0.4 um from x=1.6")


def test_floating_shield_fails(tmp_path):
    """A shield track joined to nothing is no shield: the dummies on it are no dummies either."""
    sketch = Sketch()
    fet_row(sketch, 0, "AAA", high=("VSS", "G", "VSS"))
    sketch.ring(skip_strap=(3050,))
    assert_fail(run_check(sketch.write(tmp_path / "f.gds"), **ROW), "track of net (unnamed")


def shared_channel_gds(path, nets):
    """Two rows facing each other across one gate channel, the upper row drawn upside down."""
    sketch = Sketch()
    shared = sk.channel_ys(2050, nets, 1)
    fet_row(sketch, 0, "DAAAAD", high_tracks=shared)
    top_of_channel = shared[-1][1]
    fet_row(sketch, top_of_channel + sk.CHANNEL_GAP + 450, "DAAAAD", flip=True, high_tracks=shared, draw_high=False)
    sketch.ring()
    return sketch.write(path)


def test_shared_channel_passes(tmp_path):
    gds = shared_channel_gds(tmp_path / "f.gds", ("VSS", "G", "VSS"))
    code, out, _ = check_output(gds, fet_rows=2, rings="p:1")
    assert code == 0 and out.strip().endswith("structure: PASS"), out


def test_shared_channel_without_shield_fails(tmp_path):
    gds = shared_channel_gds(tmp_path / "f.gds", ("VSS", "G"))
    assert_fail(run_check(gds, fet_rows=2, rings="p:1"), "track of net G", "has no shield track above it")


def short_track_gds(path, nets):
    """Two rows facing each other across one gate channel, the upper row offset by half a pitch; the channel's
    tracks (nets, lowest first) all run the rows' length but K, which one stub of each row crosses."""
    sketch = Sketch()
    shared = sk.channel_ys(2050, nets, 1)
    fet_row(sketch, 0, "DAAAAD", high_tracks=shared, draw_high=False)
    fet_row(sketch, shared[-1][1] + sk.CHANNEL_GAP + 450, "DAAAAD", xs=[i * sk.PITCH + 500 for i in range(6)],
            flip=True, high_tracks=shared, draw_high=False)
    for net, y in shared:
        sketch.track("m2", *((2200, 2900) if net == "K" else (-200, 6300)), y, net)
    sketch.ring()
    return sketch.write(path)


def test_track_crossed_by_one_stub_of_each_row_passes(tmp_path):
    """A short track that one stub of this row and one of the row across cross is a track of the channel."""
    code, out, _ = check_output(short_track_gds(tmp_path / "f.gds", ("VSS", "G", "K", "VSS")), fet_rows=2, rings="p:1")
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "channel above fet row y=0.5 (nfet, 6 fingers): 4 tracks, nets bottom to top VSS G K VSS" in out, out
    assert "channel below fet row y=5.1 (nfet, 6 fingers): 4 tracks, nets bottom to top VSS G K VSS" in out, out


def test_short_track_without_shield_fails(tmp_path):
    gds = short_track_gds(tmp_path / "f.gds", ("VSS", "G", "K"))
    assert_fail(run_check(gds, fet_rows=2, rings="p:1"), "track of net K at y=3.05 (m2) has no shield track above it")


def test_shield_plate_under_top_plate_tracks_passes(tmp_path):
    assert_pass(run_check(array_gds(tmp_path / "a.gds", under_shield=True), **ARRAY))


def test_array_channel_without_shield_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", top_nets=("VSS", "CT"))
    assert_fail(run_check(gds, **ARRAY), "channel above array", "track of net CT", "has no shield track above it")


def test_channel_crossed_by_runners_passes(tmp_path):
    """Top-plate stubs that drop to runners clear of the row: the runners cross the tracks."""
    code, out, _ = check_output(array_gds(tmp_path / "a.gds", runners=True), **ARRAY)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert len(re.findall(r"channel above array \(.*\) row \d: 3 tracks, nets bottom to top VSS CT VSS", out)) == 5, out


@pytest.mark.parametrize("top_nets, side", [(("VSS", "CT"), "above"), (("CT", "VSS"), "below")])
def test_runner_channel_without_shield_fails(tmp_path, top_nets, side):
    gds = array_gds(tmp_path / "a.gds", runners=True, top_nets=top_nets)
    assert_fail(run_check(gds, **ARRAY), "channel above array", "track of net CT", f"has no shield track {side} it")


@pytest.mark.parametrize("x1, nets", [(1400, "3 tracks, nets bottom to top VSS G VSS"),
                                       (2400, "4 tracks, nets bottom to top VSS G K VSS")])
def test_track_needs_two_crossing_pieces(tmp_path, x1, nets):
    """A short piece K in the gate channel from x=1.2 um: one gate stub crosses it up to 1.4 um, two up to
    2.4 um."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    sketch.track("m2", 1200, x1, 2800, "K")
    sketch.ring()
    code, out, _ = check_output(sketch.write(tmp_path / "f.gds"), **ROW)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert f"channel above fet row y=0.5 (nfet, 6 fingers): {nets}" in out, out


def test_piece_taller_than_wide_is_no_track(tmp_path):
    """An m3 piece over the gate channel, 1.2 um wide and 1.4 um tall, that two gate stubs cross: a runner,
    not a track."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    sketch.rect("m3", 1200, 1700, 2400, 3100)
    sketch.label("m3", "V", 1800, 2400)
    sketch.ring()
    code, out, _ = check_output(sketch.write(tmp_path / "f.gds"), **ROW)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "channel above fet row y=0.5 (nfet, 6 fingers): 3 tracks, nets bottom to top VSS G VSS" in out, out


def test_far_row_stubs_alone_make_no_track(tmp_path):
    """Two rows facing each other across two channels: the upper row's gate tracks, which only its own stubs
    cross, are no tracks of the lower row's channel."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAAAAD")
    fet_row(sketch, 6000, "DAAAAD", flip=True, low=("VSS", "S", "D", "VSS"), high=("VSS", "H", "VSS"))
    sketch.ring()
    code, out, _ = check_output(sketch.write(tmp_path / "f.gds"), fet_rows=2, rings="p:1")
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "channel above fet row y=0.5 (nfet, 6 fingers): 3 tracks, nets bottom to top VSS G VSS" in out, out


def cut_pad_gds(path, high, shift):
    """A row of three fingers (gate channel nets high) under a wider row drawn upside down, whose fingers sit
    shift nm right of the lower row's pitch: at 380 the via pad of the upper row's third gate stub reaches
    20 nm left of the lower row's right end (2.6 um), and the stub itself stays right of it."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAD", high=high)
    fet_row(sketch, 6000, "DAAAAD", xs=[i * sk.PITCH + shift for i in range(6)], flip=True,
            low=("VSS", "S", "D", "VSS"), high=("VSS", "G", "VSS"))
    sketch.ring()
    return sketch.write(path)


@pytest.mark.parametrize("shift", [380, 500])
def test_pad_cut_by_a_narrow_rows_end_is_no_runner(tmp_path, shift):
    """The sliver of the upper row's via pad inside the lower row's span is part of a stub from the far
    edge, so the upper row's gate tracks stay out of the lower row's channel."""
    code, out, _ = check_output(cut_pad_gds(tmp_path / "f.gds", ("VSS", "G", "VSS"), shift), fet_rows=2, rings="p:1")
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "channel above fet row y=0.5 (nfet, 3 fingers): 3 tracks, nets bottom to top VSS G VSS" in out, out


def test_narrow_row_without_shield_beside_a_cut_pad_fails(tmp_path):
    gds = cut_pad_gds(tmp_path / "f.gds", ("VSS", "G"), 380)
    assert_fail(run_check(gds, fet_rows=2, rings="p:1"), "channel above fet row y=0.5 (nfet, 3 fingers)",
                "track of net G", "has no shield track above it")


# ---- capacitor arrays ---------------------------------------------------------------------------

def test_full_dummy_ring_passes(tmp_path):
    code, out, _ = check_output(array_gds(tmp_path / "a.gds"), **ARRAY)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "5 x 6 plates of 5 x 5 um, 18 dummies, 18 of 18 outer positions dummies, tie net VSS" in out, out


def test_array_without_ring_takes_its_dummies_net(tmp_path):
    assert_pass(run_check(array_gds(tmp_path / "a.gds", ring=False, top_nets=("VSS", "CT", "VSS")), arrays=1))


def test_missing_ring_dummy_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", drop={(0, 2)}), **ARRAY), "row 0 column 2 at (14.9,5.2) holds no plate")


def test_missing_inner_unit_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", drop={(2, 2)}), **ARRAY), "row 2 column 2", "holds no plate")


def test_active_unit_in_ring_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", letters={(4, 3): "A"})
    assert_fail(run_check(gds, **ARRAY), "outer row 4 column 3", "is not a dummy (top plate on CT, bottom plate on CB)")


def test_outer_unit_with_its_top_plate_off_the_tie_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", letters={(0, 3): "t"})
    assert_fail(run_check(gds, **ARRAY), "outer row 0 column 3", "is not a dummy (top plate on CT, bottom plate on VSS)")


def test_missing_dummy_row_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", drop={(0, c) for c in range(6)})
    assert_fail(run_check(gds, **ARRAY), "outer row 0 column 1", "is not a dummy")


def test_plate_of_another_size_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", sizes={(2, 2): (4800, 5000)})
    assert_fail(run_check(gds, **ARRAY), "is 4.8 x 5 um, not the unit 5 x 5 um")


def test_plate_without_bottom_plate_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds", bare={(2, 3)})
    assert_fail(run_check(gds, **ARRAY), "does not lie wholly over its bottom plate (m3)")


@pytest.mark.parametrize("shift, code", [(2 * GRID, 1), (GRID, 0)])
def test_column_pitch_limit(tmp_path, shift, code):
    gds = array_gds(tmp_path / "a.gds", shifts={5: shift})
    result = run_check(gds, **ARRAY)
    assert result[0] == code, result


@pytest.mark.parametrize("shifts, reason", [({2: 300, 4: 500}, "columns at 21.4 and 28.1 are 6.7 um apart"),
                                            ({2: 500, 4: 300}, "columns at 8.7 and 15.4 are 6.7 um apart")])
def test_array_names_its_widest_column_spacing(tmp_path, shifts, reason):
    shifts = {c: sum(v for k, v in shifts.items() if k <= c) for c in range(6)}
    assert_fail(run_check(array_gds(tmp_path / "a.gds", shifts=shifts), **ARRAY), reason)


MIDDLE_GAP = 3000  # nm added to the pitch at the middle, as the top-plate spines' column does


def gap_after(column, cols=6, gap=MIDDLE_GAP):
    """Column shifts that widen the spacing after one column by gap."""
    return {c: gap for c in range(column + 1, cols)}


def test_middle_column_gap_passes(tmp_path):
    code, out, _ = check_output(array_gds(tmp_path / "a.gds", shifts=gap_after(2)), **ARRAY)
    assert code == 0 and out.strip().endswith("structure: PASS"), out
    assert "5 x 6 plates of 5 x 5 um, middle column gap 9.2 um, 18 dummies" in out, out


def test_array_at_one_pitch_reports_no_middle_gap(tmp_path):
    code, out, _ = check_output(array_gds(tmp_path / "a.gds"), **ARRAY)
    assert code == 0 and "middle column gap" not in out, out


@pytest.mark.parametrize("column, reason", [(3, "columns at 21.1 and 30.3 are 9.2 um apart, off the pitch 6.2 um"),
                                            (1, "columns at 8.7 and 17.9 are 9.2 um apart, off the pitch 6.2 um")])
def test_gap_one_column_off_the_middle_fails(tmp_path, column, reason):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", shifts=gap_after(column)), **ARRAY), reason)


@pytest.mark.parametrize("column", [2, 3])
def test_middle_gap_in_odd_column_count_fails(tmp_path, column):
    """Seven columns have no spacing at the middle: a wide gap next to the middle column fails."""
    gds = array_gds(tmp_path / "a.gds", cols=7, shifts=gap_after(column, cols=7))
    assert_fail(run_check(gds, **ARRAY), "are 9.2 um apart, off the pitch 6.2 um")


@pytest.mark.parametrize("gaps, reason", [
    ({1: 3000, 2: 4000}, "columns at 8.7 and 17.9 are 9.2 um apart, off the pitch 6.2 um"),
    ({3: 4000, 2: 3000}, "columns at 24.1 and 34.3 are 10.2 um apart, off the pitch 6.2 um"),
])
def test_second_wide_gap_beside_the_middle_one_fails(tmp_path, gaps, reason):
    """A middle gap and a gap elsewhere, either the wider: the other one is named, the middle one never."""
    shifts = {c: sum(gap for after, gap in gaps.items() if after < c) for c in range(6)}
    result = run_check(array_gds(tmp_path / "a.gds", shifts=shifts), **ARRAY)
    assert_fail(result, reason)
    assert "columns at 14.9" not in result[1], result


@pytest.mark.parametrize("shift, code", [(-2 * GRID, 1), (-GRID, 0)])
def test_narrow_middle_spacing_limit(tmp_path, shift, code):
    """The middle spacing may be wider than the pitch, never narrower by more than a grid step."""
    result = run_check(array_gds(tmp_path / "a.gds", shifts=gap_after(2, gap=shift)), **ARRAY)
    assert result[0] == code, result
    if code:
        assert_fail(result, f"columns at 14.9 and {(21100 + shift) / 1000:g} are {(6200 + shift) / 1000:g} um apart, "
                            "off the pitch 6.2 um")


def test_middle_row_gap_fails(tmp_path):
    """Rows keep one pitch: a gap at the middle of six rows fails."""
    gds = array_gds(tmp_path / "a.gds", rows=6, row_shifts={r: MIDDLE_GAP for r in range(3, 6)})
    assert_fail(run_check(gds, **ARRAY), "array", "rows at", "off the pitch")


def test_array_count_mismatch_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds"), arrays=2, rings="p:1"), "found 1 capacitor array(s), expected 2")


def test_small_array_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds", rows=2, cols=4), **ARRAY), "2 x 4 grid is smaller than 3 x 3")


# ---- inputs the check cannot run on -------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert_fail(run_check(tmp_path / "none.gds"), "not found")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    assert_fail(run_check(gds), "not readable")


def test_truncated_gds_fails(tmp_path):
    gds = array_gds(tmp_path / "a.gds")
    gds.write_bytes(gds.read_bytes()[:300])
    assert_fail(run_check(gds, **ARRAY), "not readable")


def test_missing_top_cell_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds"), cell="nosuch", **ARRAY), "cell 'nosuch' not in the GDS")


def test_unknown_kit_fails(tmp_path):
    assert_fail(run_check(array_gds(tmp_path / "a.gds"), kit="nokit", **ARRAY), "unknown kit 'nokit'")


@pytest.mark.parametrize("expected, layer", [(ROW, "mcon (67/44)"), (ARRAY, "mim (89/44)"), ({"fet_rows": 1}, "poly (66/20)")])
def test_missing_layer_fails(tmp_path, expected, layer):
    """A layer that what is expected cannot do without, absent from the GDS."""
    sketch = Sketch()
    fet_row(sketch, 0, "DAD")
    sketch.ring()
    name = layer.split()[0]
    sketch.layout.delete_layer(sketch.layout.layer(*sk.KIT.layers[name]))
    assert_fail(run_check(sketch.write(tmp_path / "f.gds"), **expected), f"layer {layer} has no shapes")


def kit_copy(tmp_path, edit):
    """A copy of the check and kitfacts.tcl with a kit 'partial': the SKY130 kit file edited."""
    (tmp_path / "checks").mkdir()
    (tmp_path / "kits").mkdir()
    for name in ("structure.py", "kitfacts.tcl"):
        shutil.copy(ROOT / "checks" / name, tmp_path / "checks" / name)
    text = (ROOT / "kits" / "sky130.tcl").read_text()
    (tmp_path / "kits" / "partial.tcl").write_text(edit(text))
    return tmp_path / "checks" / "structure.py"


@pytest.mark.parametrize("key", ["diff", "poly", "cuts", "connect", "ring_levels", "mim"])
def test_kit_without_gds_key_fails(tmp_path, key):
    script = kit_copy(tmp_path, lambda text: re.sub(rf"^dict set kit gds {key} .*(\n    .*)?$", "", text, flags=re.MULTILINE))
    result = run_check(ring_gds(tmp_path / "r.gds"), kit="partial", script=script, **RING)
    assert_fail(result, f"has no key 'gds {key}'")


@pytest.mark.parametrize("key", ["ring_contact_gap", "grid"])
def test_kit_without_limit_fails(tmp_path, key):
    script = kit_copy(tmp_path, lambda text: re.sub(rf"^dict set kit {key} .*$", "", text, flags=re.MULTILINE))
    assert_fail(run_check(ring_gds(tmp_path / "r.gds"), kit="partial", script=script, **RING), f"no key '{key}'")


@pytest.mark.parametrize("old, new, reason", [
    ("gds diff  {65 20}", "gds diff  {65}", "gds diff is not 'layer datatype'"),
    ("gds ring_levels {licon li mcon m1}", "gds ring_levels {licon li via1 m1}", "is not a chain"),
    ("{li mcon m1}", "{li mcon m9}", "is not 'below cut above' of known layers"),
    ("gds mim {top {89 44} bottom m3}", "gds mim {top {89 44} bottom m9}", "gds mim is not"),
    ("ring_contact_gap 1.0", "ring_contact_gap one", "ring_contact_gap is not a number"),
])
def test_kit_with_garbled_value_fails(tmp_path, old, new, reason):
    assert old in (ROOT / "kits" / "sky130.tcl").read_text()
    script = kit_copy(tmp_path, lambda text: text.replace(old, new))
    assert_fail(run_check(ring_gds(tmp_path / "r.gds"), kit="partial", script=script, **RING), reason)


def test_missing_tclsh_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--kit", "sky130", "--gds", str(ring_gds(tmp_path / "r.gds")),
                          "--cell", "top", "--arrays", "0", "--fet-rows", "1", "--lone-fets", "0", "--rings", "1"],
                         capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert run.returncode == 1 and "structure: FAIL: tclsh not found" in run.stdout, run.stdout + run.stderr


def test_check_that_stops_fails(tmp_path, monkeypatch, capsys):
    import structure

    def stop(path):
        raise ValueError("no way on")
    monkeypatch.setattr(structure, "read_layout", stop)
    code = structure.main(["--kit", "sky130", "--gds", str(tmp_path / "x.gds"), "--cell", "top", "--arrays", "0",
                           "--fet-rows", "0", "--lone-fets", "0", "--rings", "0"])
    assert code == 1
    assert capsys.readouterr().out.strip() == "structure: FAIL: the check stopped: ValueError: no way on"


# ---- kit facts ----------------------------------------------------------------------------------

KITS = sorted(p.stem for p in (ROOT / "kits").glob("*.tcl"))


def gds_keys(kit):
    out = subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), kit, "gds"], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return [line.split()[0] for line in out.stdout.splitlines()]


def test_kits_have_the_same_gds_keys():
    assert all(gds_keys(kit) == gds_keys(KITS[0]) for kit in KITS)


@pytest.mark.parametrize("kit", KITS)
def test_ring_levels_run_from_the_tap_conductor_to_the_first_metal(kit):
    """The check's ring levels and the conductors lsl::guardring draws are the same metals."""
    import structure

    def fact(*keys):
        return subprocess.run(["tclsh", str(ROOT / "checks" / "kitfacts.tcl"), kit, *keys],
                              capture_output=True, text=True).stdout.split()

    order = fact("metal_order")
    tap = dict(zip(*[iter(fact("tap_metal"))] * 2))
    drawn = order[order.index(tap["conductor"]):order.index(tap["first_metal"]) + 1]
    assert structure.read_kit(kit).ring_conductors == drawn
