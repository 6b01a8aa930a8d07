"""The layout draws the unit counts the study chose: sizes.tcl's integrator arrays against
design/<kit>/coefficients.toml."""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Each array's groups a side and the study's count that each one draws
ARRAYS = {
    "capcc_int1": {"CS": "cs1", "CI": "ci1"},
    "capcc_int2": {"CS": "cs2", "CD": "cd2", "CI": "ci2"},
}


def capcc_groups(sizes, cell):
    """Group name -> unit count of one array in a sizes.tcl, read by tclsh."""
    script = f"source {{{sizes}}}; puts [dict get [dict get $sizes {cell}] groups]"
    run = subprocess.run(["tclsh"], input=script + "\n", capture_output=True, text=True)
    words = run.stdout.split()
    assert run.returncode == 0 and words, run.stderr
    return dict(zip(words[::2], map(int, words[1::2])))


def group_mismatches(groups, counts, cell):
    """Every group, on either side, whose drawn count differs from the study's; groups the study has no
    count for, too."""
    expected = {f"{group}{side}": counts[key] for group, key in ARRAYS[cell].items() for side in "PN"}
    found = [f"{cell} {name}: drawn {groups.get(name)}, the study's {expected[name]}"
             for name in expected if groups.get(name) != expected[name]]
    found += [f"{cell} {name}: drawn, not in the study" for name in groups if name not in expected]
    return found


def study_counts(kit):
    with open(ROOT / "design" / kit / "coefficients.toml", "rb") as f:
        return tomllib.load(f)["counts"]


@pytest.mark.parametrize("cell", sorted(ARRAYS))
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_integrator_arrays_have_the_studys_counts(kit, cell):
    groups = capcc_groups(ROOT / "design" / kit / "sizes.tcl", cell)
    print(f"{kit} {cell}: {groups}")
    assert group_mismatches(groups, study_counts(kit), cell) == []


# Made-up sizes

COUNTS = {"cs1": 5, "ci1": 24, "cs2": 12, "cd2": 5, "ci2": 24}
SIZES = ("set sizes [dict create]\n"
         "dict set sizes capcc_int1 {groups {CSP 5 CIP 24 CSN 5 CIN 24}}\n"
         "dict set sizes capcc_int2 {groups {CSP 12 CDP 5 CIP 24 CSN 12 CDN 5 CIN 24}}\n")


@pytest.mark.parametrize("cell", sorted(ARRAYS))
def test_made_up_sizes_with_the_counts_pass(tmp_path, cell):
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(SIZES)
    assert group_mismatches(capcc_groups(sizes, cell), COUNTS, cell) == []


@pytest.mark.parametrize("cell, drawn, name, count", [
    ("capcc_int1", "CIN 24", "CIN", 25),
    ("capcc_int2", "CSP 12", "CSP", 11),
    ("capcc_int2", "CDN 5", "CDN", 6),
    ("capcc_int2", "CIP 24", "CIP", 23),
])
def test_a_wrong_count_on_one_side_fails(tmp_path, cell, drawn, name, count):
    sizes = tmp_path / "sizes.tcl"
    line = next(line for line in SIZES.splitlines() if f" {cell} " in line)
    sizes.write_text(SIZES.replace(line, line.replace(drawn, f"{name} {count}")))
    found = group_mismatches(capcc_groups(sizes, cell), COUNTS, cell)
    assert found == [f"{cell} {name}: drawn {count}, the study's {COUNTS[ARRAYS[cell][name[:2]]]}"]


def test_a_group_the_study_lacks_fails():
    groups = {"CSP": 12, "CDP": 5, "CIP": 24, "CSN": 12, "CDN": 5, "CIN": 24, "CXP": 1}
    assert group_mismatches(groups, COUNTS, "capcc_int2") == ["capcc_int2 CXP: drawn, not in the study"]


def test_a_missing_group_fails():
    groups = {"CSP": 12, "CIP": 24, "CSN": 12, "CDN": 5, "CIN": 24}
    assert group_mismatches(groups, COUNTS, "capcc_int2") == ["capcc_int2 CDP: drawn None, the study's 5"]
