"""Top-plate switch benches: benches/switch_top_ron.sp and benches/switch_cap.sp run in ngspice on stand-in
switch_top cells of known resistance and capacitance, so that each figure is checked against a hand value.
Without ngspice on PATH every case fails."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The values signoff would take from a corner and design/sky130/bench.param
PARAMS = ".param vdd = 1.8\n.param ota_input_common_mode = 0.2\n"

# A switch whose resistance depends on the current's sign: 10 kohm one way, 20 kohm the other
ASYMMETRIC = """.subckt switch_top A B CLK VSS
Bsw A B I = V(A,B) > 0 ? V(A,B) / {forward} : V(A,B) / {reverse}
.ends
"""

# A switch of fixed capacitances from A, B and CLK: the node sees A's and B's of the closed one, A's of the
# open one
CAPACITIVE = """.subckt switch_top A B CLK VSS
Ca A VSS 3f
Cb B VSS 2f
Cg A CLK 1f
.ends
"""


def run_deck(tmp_path, bench, params, cell):
    """Run benches/<bench>.sp with the given values and stand-in cell; returns ngspice's output."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    end = lines.index(".end")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(lines[:1] + [params, cell] + lines[1:end] + [".end"]) + "\n")
    print("running: ngspice -b", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result.stdout + result.stderr


def figure(output, name):
    """The value ngspice printed for name, or None."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("forward, reverse", [("10k", "20k"), ("20k", "10k")])
def test_ron_takes_the_larger_direction(tmp_path, forward, reverse):
    cell = ASYMMETRIC.replace("{forward}", forward).replace("{reverse}", reverse)
    output = run_deck(tmp_path, "switch_top_ron", PARAMS, cell)
    assert figure(output, "ron_kohm") == pytest.approx(20, rel=1e-3)


def test_ron_of_a_plain_resistor(tmp_path):
    cell = ".subckt switch_top A B CLK VSS\nR1 A B 4.7k\n.ends\n"
    output = run_deck(tmp_path, "switch_top_ron", PARAMS, cell)
    assert figure(output, "ron_kohm") == pytest.approx(4.7, rel=1e-3)


def test_ron_without_the_input_level_fails(tmp_path):
    output = run_deck(tmp_path, "switch_top_ron", ".param vdd = 1.8\n", ".subckt switch_top A B CLK VSS\nR1 A B 4.7k\n.ends\n")
    assert figure(output, "ron_kohm") is None


def test_ron_without_the_cell_fails(tmp_path):
    output = run_deck(tmp_path, "switch_top_ron", PARAMS, "")
    assert figure(output, "ron_kohm") is None


def test_cap_counts_the_closed_switch_both_ends_and_the_open_one_one_end(tmp_path):
    # Closed: 3 + 2 + 1 fF; open: 3 + 1 fF
    output = run_deck(tmp_path, "switch_cap", PARAMS, CAPACITIVE)
    assert figure(output, "switch_ff") == pytest.approx(10, rel=1e-3)


def test_cap_without_the_cell_fails(tmp_path):
    output = run_deck(tmp_path, "switch_cap", PARAMS, "")
    assert figure(output, "switch_ff") is None
