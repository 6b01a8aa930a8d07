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
