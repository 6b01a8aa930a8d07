"""The layout draws the unit counts the study chose: sizes.tcl's first-integrator array against
design/<kit>/coefficients.toml."""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def capcc_groups(kit):
    script = f"source {{{ROOT / 'design' / kit / 'sizes.tcl'}}}; puts [dict get [dict get $sizes capcc_int1] groups]"
    run = subprocess.run(["tclsh"], input=script + "\n", capture_output=True, text=True)
    words = run.stdout.split()
    assert run.returncode == 0 and words, run.stderr
    return dict(zip(words[::2], map(int, words[1::2])))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_first_integrator_array_has_the_studys_counts(kit):
    with open(ROOT / "design" / kit / "coefficients.toml", "rb") as f:
        counts = tomllib.load(f)["counts"]
    groups = capcc_groups(kit)
    assert groups == {"CSP": counts["cs1"], "CIP": counts["ci1"], "CSN": counts["cs1"], "CIN": counts["ci1"]}
