"""Common-centroid dealing (layout/prim/dealing.tcl) of lsl::capcc and lsl::mirror, run in plain tclsh (it needs no Magic)."""
import os
import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tcl(script):
    """Run a Tcl snippet after sourcing the dealing; returns (exit code, output)."""
    text = f"source {{{ROOT / 'layout/prim/dealing.tcl'}}}\n" + script
    # From a file, not stdin: tclsh then exits non-zero on an error.
    path = tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False)
    with path:
        path.write(text)
    run = subprocess.run(["tclsh", path.name], capture_output=True, text=True)
    os.unlink(path.name)
    return run.returncode, (run.stdout + run.stderr).strip()


def grid_of(groups, rows, cols):
    code, out = tcl(f"puts [lsl::common_centroid_grid {{{groups}}} {rows} {cols}]")
    assert code == 0, out
    code, parsed = tcl(f"puts [join [lmap r {{{out}}} {{join $r ,}}] \\n]")
    return [line.split(",") for line in parsed.splitlines()]


def centroid(grid, group):
    rows, cols = len(grid), len(grid[0])
    pts = [(c - (cols - 1) / 2, r - (rows - 1) / 2) for r in range(rows) for c in range(cols) if grid[r][c] == group]
    return len(pts), sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)


@pytest.mark.parametrize("groups", ["CSP 2 CIP 9 CSN 2 CIN 9", "CIN 9 CSN 2 CIP 9 CSP 2"])
def test_integrator_array_is_common_centroid_in_either_group_order(groups):
    grid = grid_of(groups, 4, 6)
    counts = dict(zip(groups.split()[::2], map(int, groups.split()[1::2])))
    for g, n in counts.items():
        found, dx, dy = centroid(grid, g)
        assert found == n
        assert abs(dx) <= 0.5 and abs(dy) <= 0.5
    assert centroid(grid, "DUMMY")[0] == 2
    # The two spare cells are a mirror pair on the outside of the inner grid.
    spares = [(r, c) for r in range(4) for c in range(6) if grid[r][c] == "DUMMY"]
    assert all(r in (0, 3) or c in (0, 5) for r, c in spares)


def test_centre_cell_goes_to_an_odd_group():
    grid = grid_of("A 1 B 8", 3, 3)
    assert grid[1][1] == "A"
    assert centroid(grid, "B")[1:] == (0.0, 0.0)


def test_check_passes_at_half_a_pitch_and_fails_just_past_it():
    # Columns at -0.5 and +0.5 pitch from the centre of a 1 x 2 grid: group A sits exactly half a pitch off.
    code, out = tcl("lsl::check_common_centroid {{A B}}; puts ok")
    assert code == 0 and out.endswith("ok"), out
    # Three columns: A alone in the first column is one whole pitch off, past the rule.
    code, out = tcl("lsl::check_common_centroid {{A B B}}")
    assert code != 0 and "centroid off centre" in out


def test_lone_unit_without_a_centre_cell_fails_the_check():
    code, out = tcl("lsl::check_common_centroid [lsl::common_centroid_grid {A 1 B 3} 2 2]")
    assert code != 0 and "group A" in out


def test_lone_unit_next_to_the_centre_passes_when_allowed():
    # A 2 x 2 grid: every position is half a pitch off on each axis, the nearest one unit comes
    code, out = tcl("lsl::check_common_centroid {{A B} {C D}} 1; puts ok")
    assert code == 0 and out.endswith("ok"), out


@pytest.mark.parametrize("grid, passes", [
    ("{{B B} {B B} {A B} {B B}}", True),   # (-0.5, 0.5): next to the centre of a 4 x 2 grid
    ("{{B B} {B B} {B B} {A B}}", False),  # (-0.5, 1.5): the next position out, just past
    ("{{A B B B} {B B B B}}", False),      # (-1.5, -0.5): the next position out along x
])
def test_lone_unit_allowance_reaches_only_the_positions_next_to_the_centre(grid, passes):
    code, out = tcl(f"lsl::check_common_centroid {grid} 1; puts ok")
    if passes:
        assert code == 0 and out.endswith("ok"), out
    else:
        assert code != 0 and "group A centroid off centre" in out, out


def test_lone_unit_allowance_leaves_larger_groups_to_the_rule():
    # A holds two units whose centroid is (-0.5, -0.5): as far off as a lone unit, but a group of two must
    # meet the rule itself
    code, out = tcl("lsl::check_common_centroid {{B A B} {A B B} {B B B}} 1")
    assert code != 0 and "group A" in out, out


@pytest.mark.parametrize("groups,rows,cols,message", [
    ("A 10 B 10", 4, 4, "do not fit"),
    ("A 0 B 4", 2, 2, "count"),
    ("A x B 4", 2, 2, "count"),
])
def test_bad_counts_fail(groups, rows, cols, message):
    code, out = tcl(f"lsl::common_centroid_grid {{{groups}}} {rows} {cols}")
    assert code != 0 and message in out


def test_pairs_are_mirrored_through_the_centre_innermost_first():
    code, out = tcl("puts [lsl::symmetric_pairs 3 3]")
    assert code == 0, out
    assert out == "{{1 7} {3 5} {0 8} {2 6}} 4"


@pytest.mark.parametrize("branches", ["0 2 1 2 2 4", "2 4 1 2 0 2"])
def test_mirror_row_deals_every_branch_about_the_centre(branches):
    # One row of 8 fingers, as lsl::mirror deals a 1:1:2 mirror at 2 fingers per unit of ratio.
    grid = grid_of(branches, 1, 8)
    counts = dict(zip(branches.split()[::2], map(int, branches.split()[1::2])))
    for branch, n in counts.items():
        assert centroid(grid, branch) == (n, 0.0, 0.0), grid
    assert "DUMMY" not in grid[0]


# ---- differential arrays: each side on its own halves (lsl::common_centroid_sides) ---------------

KITS = sorted(p.stem for p in (ROOT / "kits").glob("*.tcl"))
ARRAYS = ("capcc_int1", "capcc_int2")


def sides_tcl(script):
    """Run a Tcl snippet with the dealing and the array's own procs (lsl::capcc_sides, lsl::capcc_left_side)."""
    return tcl(f"source {{{ROOT / 'layout/prim/capcc.tcl'}}}\n" + script)


def dealt_array(kit, cell):
    """(groups, sides, lefts, grid) of one array as lsl::capcc deals it, with the sizes of design/<kit>/sizes.tcl."""
    code, out = sides_tcl(f"""
        source {{{ROOT / 'design' / kit / 'sizes.tcl'}}}
        set p [dict get $sizes {cell}]
        set groups [dict get $p groups]
        set rows [dict get $p rows]
        set cols [dict get $p cols]
        set sides [lsl::capcc_sides $groups {{}}]
        set lefts [lmap r [lsearch -all [lrepeat $rows x] x] {{lsl::capcc_left_side [expr {{$r + 1}}]}}]
        set grid [lsl::common_centroid_sides $sides $groups $rows $cols $lefts]
        puts [join $groups ,]
        puts [join [lmap s $sides {{join $s ,}}] ";"]
        puts [join $lefts ,]
        foreach row $grid {{ puts [join $row ,] }}
    """)
    assert code == 0, out
    lines = out.splitlines()
    words = lines[0].split(",")
    groups = dict(zip(words[::2], map(int, words[1::2])))
    sides = [s.split(",") for s in lines[1].split(";")]
    lefts = [int(v) for v in lines[2].split(",")]
    grid = [line.split(",") for line in lines[3:]]
    print(f"{kit} {cell}: {len(grid)} x {len(grid[0])}, sides {sides}, left sides by row {lefts}")
    return groups, sides, lefts, grid


def side_of(sides, group):
    """Index of the side that holds a group, or None for a spare position."""
    return None if group == "DUMMY" else next(i for i, names in enumerate(sides) if group in names)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ARRAYS)
def test_every_group_within_half_a_pitch_of_the_centre(kit, cell):
    groups, _, _, grid = dealt_array(kit, cell)
    for group, count in groups.items():
        found, dx, dy = centroid(grid, group)
        assert found == count, (group, found, count)
        assert (dx * dx + dy * dy) ** 0.5 <= 0.5, (group, dx, dy)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ARRAYS)
def test_each_side_only_on_its_halves(kit, cell):
    _, sides, lefts, grid = dealt_array(kit, cell)
    cols = len(grid[0])
    for r, row in enumerate(grid):
        for c, group in enumerate(row):
            expected = lefts[r] if c < cols // 2 else 1 - lefts[r]
            assert side_of(sides, group) in (expected, None), (r, c, group)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ARRAYS)
def test_each_row_holds_one_boundary_between_the_sides(kit, cell):
    _, sides, _, grid = dealt_array(kit, cell)
    for r, row in enumerate(grid):
        order = [side_of(sides, group) for group in row if group != "DUMMY"]
        changes = sum(a != b for a, b in zip(order, order[1:]))
        assert changes == 1, (r, row)


def test_odd_column_count_fails():
    code, out = tcl("lsl::common_centroid_sides {{A} {B}} {A 6 B 6} 4 3 {0 1 1 0}")
    assert code != 0 and "3 columns cannot be halved" in out, out


@pytest.mark.parametrize("lefts, rows", [("0 1 1 0", "0 and 3"), ("1 0 0 1", "0 and 3"), ("0 1 1 1", "1 and 2")])
def test_mirrored_rows_with_one_side_on_the_left_fail(lefts, rows):
    """Rows r and rows - 1 - r are images through the centre: the same side on the left of both fails, either side, either
    pair of rows."""
    code, out = tcl(f"lsl::common_centroid_sides {{{{A}} {{B}}}} {{A 8 B 8}} 4 4 {{{lefts}}}")
    assert code != 0 and f"rows {rows} are images through the centre" in out, out


@pytest.mark.parametrize("lefts", ["0 1 0", "0 1 1 0 1", ""])
def test_wrong_length_lefts_fails(lefts):
    code, out = tcl(f"lsl::common_centroid_sides {{{{A}} {{B}}}} {{A 8 B 8}} 4 4 {{{lefts}}}")
    assert code != 0 and f"{len(lefts.split())} left sides for 4 rows" in out, out


def test_alternating_left_sides_deal_both_sides():
    """The one passing case beside the failures: four rows, halves turning from each row to its mirror."""
    code, out = tcl("puts [lsl::common_centroid_sides {{A} {B}} {A 8 B 8} 4 4 {0 1 0 1}]")
    assert code == 0, out
    assert out == "{A A B B} {B B A A} {A A B B} {B B A A}", out
