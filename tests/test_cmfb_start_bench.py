"""CMFB start-up bench: benches/cmfb_start.sp runs in ngspice on stand-in cells whose output common mode
reaches VCM at a set cycle for each of the four starts, so that each count, the worst of them and the
failing count of a start that never settles are checked against known values. Without ngspice on PATH
every case fails."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STARTS = ("vcmfb_vss_out_vdd_cycles", "vcmfb_vss_out_vss_cycles", "vcmfb_vdd_out_vdd_cycles",
          "vcmfb_vdd_out_vss_cycles")

# Take the values signoff would take from a corner and bench.param, with a short record
# 5 cycles of record start give a run of 10 cycles
PARAMS = """.param vdd = 1.8
.param clock_frequency = 1.024meg
.param nonoverlap = 10n
.param ota_input_common_mode = 0.2
.param ota_bias_current = 2u
.param ota_output_common_mode = 0.9
.param ota_load_ff = 730
.param record_start_cycles = 5
"""
RUN_CYCLES = 10

# Stand in for the OTA: its output common mode sits early_v from VCM until half a cycle before the start's
# count, then late_v from it; from cycle relapse on it sits early_v away again
OTA = """.param count_now = {cmfb_start_level == 0 ? (output_start_level == 1 ? count_1 : count_2)
+ : (output_start_level == 1 ? count_3 : count_4)}
.subckt ota_fc INP INN OUTP OUTN VCMFB IBIAS VDD VSS
Bp xp VSS V = {ota_output_common_mode} + ((time < ({count_now} - 0.5) / {clock_frequency}) ||
+ (time > ({relapse} - 0.5) / {clock_frequency}) ? {early_v} : {late_v})
Rp xp OUTP 1
Bn xn VSS V = {ota_output_common_mode} + ((time < ({count_now} - 0.5) / {clock_frequency}) ||
+ (time > ({relapse} - 0.5) / {clock_frequency}) ? {early_v} : {late_v})
Rn xn OUTN 1
Rbias IBIAS VSS 1meg
.ends
"""

# Stand in for the CMFB and the array with resistors that only give each node a DC path
OTHERS = """.subckt cmfb_sc OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS
Rg VCMFB VSS 1meg
.ends
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
Rp CIP_TOP VSS 1meg
Rn CIN_TOP VSS 1meg
Rsp CSP_TOP VSS 1meg
Rsn CSN_TOP VSS 1meg
.ends
"""


def stand_in(counts, early_v=-0.3, late_v=0.0, relapse=1000):
    """The stand-in cells for the four starts' counts, in the deck's order."""
    values = "".join(f".param count_{i} = {count}\n" for i, count in enumerate(counts, start=1))
    values += f".param early_v = {early_v}\n.param late_v = {late_v}\n.param relapse = {relapse}\n"
    return values + OTA + OTHERS


def run_deck(tmp_path, params, cells):
    """Run benches/cmfb_start.sp with the given values and stand-in cells; returns ngspice's output."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (ROOT / "benches" / "cmfb_start.sp").read_text().splitlines()
    end = lines.index(".end")
    deck = tmp_path / "cmfb_start.sp"
    # Put the values first and the cells last, after the parameters that they read
    deck.write_text("\n".join(lines[:1] + [params] + lines[1:end] + [cells, ".end"]) + "\n")
    print("running: ngspice -b", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result.stdout + result.stderr


def figure(output, name):
    """The value ngspice printed for name, or None."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    return float(match.group(1)) if match else None


def figures(output):
    return [figure(output, name) for name in ("cmfb_start_cycles",) + STARTS]


# Unequal counts with the worst in each place
@pytest.mark.parametrize("counts", [(7, 3, 4, 5), (3, 7, 4, 5), (3, 4, 7, 5), (3, 4, 5, 7)])
def test_each_count_and_the_worst_of_four(tmp_path, counts):
    output = run_deck(tmp_path, PARAMS, stand_in(counts))
    assert figures(output) == [7, *counts]


# Sit just inside and just past 5 mV after the count
@pytest.mark.parametrize("late_v, expected", [(0.0049, 4), (-0.0049, 4), (0.0051, RUN_CYCLES + 1),
                                              (-0.0051, RUN_CYCLES + 1)])
def test_the_window_is_5_mv_either_side(tmp_path, late_v, expected):
    output = run_deck(tmp_path, PARAMS, stand_in((4, 4, 4, 4), late_v=late_v))
    assert figure(output, "cmfb_start_cycles") == expected


def test_a_common_mode_that_leaves_the_window_again_counts_from_its_return(tmp_path):
    # In from cycle 3, out again from cycle 7 to the run's end
    output = run_deck(tmp_path, PARAMS, stand_in((3, 3, 3, 3), relapse=7))
    assert figure(output, "cmfb_start_cycles") == RUN_CYCLES + 1


def test_a_start_out_at_the_last_cycle_alone_fails(tmp_path):
    output = run_deck(tmp_path, PARAMS, stand_in((2, 2, 2, 2), relapse=RUN_CYCLES))
    assert figure(output, "cmfb_start_cycles") == RUN_CYCLES + 1


def test_a_start_that_never_settles_gives_the_run_plus_one_and_the_others_their_own(tmp_path):
    output = run_deck(tmp_path, PARAMS, stand_in((3, 1000, 4, 5)))
    assert figures(output) == [RUN_CYCLES + 1, 3, RUN_CYCLES + 1, 4, 5]


def test_a_start_settled_from_the_first_cycle_counts_one(tmp_path):
    output = run_deck(tmp_path, PARAMS, stand_in((1, 1, 1, 2)))
    assert figures(output) == [2, 1, 1, 1, 2]


def test_the_run_is_twice_the_records_start(tmp_path):
    output = run_deck(tmp_path, PARAMS.replace("record_start_cycles = 5", "record_start_cycles = 7"),
                      stand_in((1000, 3, 3, 3)))
    assert figure(output, "cmfb_start_cycles") == 15


def test_without_the_records_start_no_figure(tmp_path):
    output = run_deck(tmp_path, PARAMS.replace(".param record_start_cycles = 5\n", ""), stand_in((3, 3, 3, 3)))
    assert figure(output, "cmfb_start_cycles") is None


def test_without_the_ota_no_figure(tmp_path):
    output = run_deck(tmp_path, PARAMS, OTHERS)
    assert figure(output, "cmfb_start_cycles") is None
