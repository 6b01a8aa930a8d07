"""OTA checks (benches/ota_checks.py): the hand estimates on known numbers, each bound just inside and just
past, and runs, files and figures it must refuse. The deck runner needs ngspice and fails without it."""
import math
import subprocess
import sys

import pytest

import benchscripts

from test_beta_by_hand import ROOT

SCRIPT = ROOT / "benches" / "ota_checks.py"
checks = benchscripts.load("ota_checks")

KT = 1.380649e-23 * 300.0


def op_values(gm_pair=88e-6, id_pair=3.9e-6, gm_source=75e-6, gm_sink=65e-6):
    return {"gm_xip": gm_pair, "id_xip": id_pair, "gm_xsp": gm_source, "gm_xqp": gm_sink}


# Bounds just inside and just past

@pytest.mark.parametrize("measured, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_relative_bound_both_sides(measured, ok):
    assert checks.within(measured, 1.0, 0.05) is ok


@pytest.mark.parametrize("expected", [0.0, -1.0])
def test_no_agreement_with_a_zero_or_negative_expectation(expected):
    assert checks.within(0.0, expected, 0.5) is False


@pytest.mark.parametrize("ratio, ok", [(1.41, True), (1.42, False), (0.708, True), (0.706, False)])
def test_white_bound_is_a_factor_of_two_in_power(ratio, ok):
    assert checks.white_agrees(ratio * 40e-9, 40e-9) is ok


def test_white_bound_refuses_a_zero_hand_value():
    assert checks.white_agrees(40e-9, 0.0) is False


# Hand estimates on known numbers

def test_white_in_strong_inversion_is_sixteen_kt_over_three_gm_with_the_loads():
    op = op_values(gm_pair=50e-6, id_pair=5e-6)
    density, form, strong = checks.white_by_hand(op, 300.0)
    expected = math.sqrt(16 * KT / (3 * 50e-6) * (1 + (75e-6 + 65e-6) / 50e-6))
    assert "strong" in form
    assert density == pytest.approx(expected) and strong == pytest.approx(expected)


def test_white_in_weak_inversion_takes_shot_noise_for_the_pair():
    op = op_values(gm_pair=88e-6, id_pair=3.9e-6)
    density, form, strong = checks.white_by_hand(op, 300.0)
    pair = 2 * 1.602176634e-19 * 3.9e-6
    loads = 4 * KT * (2 / 3) * (75e-6 + 65e-6)
    assert "weak" in form
    assert density == pytest.approx(math.sqrt(2 * (pair + loads)) / 88e-6)


@pytest.mark.parametrize("gm_per_id, weak", [(19.9, False), (20.1, True)])
def test_the_pair_form_switches_just_past_twenty_per_volt(gm_per_id, weak):
    _, form, _ = checks.white_by_hand(op_values(gm_pair=gm_per_id * 4e-6, id_pair=4e-6), 300.0)
    assert ("weak" in form) is weak


def test_folded_noise_by_hand():
    values = {"int1_unit_ff": 50.0, "ci1_units": 20, "cs1_units": 5, "ota_load_ff": 500.0, "oversampling_ratio": 128}
    white = 40e-9
    folded, unity, effective = checks.folded_by_hand(white, values, op_values(gm_pair=100e-6), 0.8, 0.0)
    ci, cs = 1000e-15, 250e-15
    assert effective == pytest.approx(500e-15 + ci * cs / (ci + cs))
    assert unity == pytest.approx(100e-6 / (2 * math.pi * effective))
    assert folded == pytest.approx(white * math.sqrt(math.pi / 2 * 0.8 * unity / 128))


def test_supply_is_fourteen_units():
    assert checks.supply_by_hand({"ota_bias_current": 2e-6}) == pytest.approx(28e-6)


def test_input_capacitance_from_two_feedback_factors():
    values = {"ci1_units": 24, "int1_unit_ff": 50.0}
    # Ci 1200 fF, Cs 300 fF: beta_array 0.8; 100 fF more gives 1200 / 1600
    assert checks.input_capacitance_ff(values, 0.75, 0.8) == pytest.approx(100.0)


# Runs, files and figures it must refuse

def write_run(folder, run_sp=None, log="loop_gain_db = 6.3e+01\n", cells=".subckt ota_fc A\n.ends\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(run_sp if run_sp is not None else "* run\n.temp 27\n.param vdd=1.8\n.include cells.spice\nX1 a b c\n")
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)
    return folder


def test_a_run_reads_its_header_and_figures(tmp_path):
    header, cells, figures = checks.read_run(write_run(tmp_path / "run"))
    assert header[-1] == ".include cells.spice" and "X1 a b c" not in header
    assert figures == {"loop_gain_db": 63.0}


@pytest.mark.parametrize("missing", ["run.sp", "run.log", "cells.spice"])
def test_a_run_missing_a_file_fails(tmp_path, missing):
    folder = write_run(tmp_path / "run")
    (folder / missing).unlink()
    with pytest.raises(checks.CheckError, match="no such file"):
        checks.read_run(folder)


def test_a_run_without_the_cells_include_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="0 '.include cells.spice' lines"):
        checks.read_run(write_run(tmp_path / "run", run_sp="* run\n.temp 27\n"))


def test_a_log_without_figures_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no 'name = number' line"):
        checks.read_run(write_run(tmp_path / "run", log="Error: something\nloop_gain_db = garbled\n"))


def test_a_missing_or_infinite_figure_fails():
    with pytest.raises(checks.CheckError, match="no pm_deg"):
        checks.need({"loop_gain_db": 63.0}, ["loop_gain_db", "pm_deg"], "ota_loop")
    with pytest.raises(checks.CheckError, match="pm_deg not finite"):
        checks.need({"pm_deg": math.inf}, ["pm_deg"], "ota_loop")


def test_a_cell_lacking_a_branch_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    names = ["XB0", "XB1", "XB2", "XBP2", "XSP", "XSN", "XT", "XQP", "XIP"]
    cells.write_text(".subckt ota_fc A B\n" + "".join(f"{n} d g s b nmodel w=1 l=1\n" for n in names) + ".ends\n")
    with pytest.raises(checks.CheckError, match="lacks XQN"):
        checks.device_paths(cells)
    cells.write_text(".subckt ota_fc A B\n" + "".join(f"{n} d g s b nmodel w=1 l=1\n" for n in names + ["XQN"]) + ".ends\n")
    assert checks.device_paths(cells)["XIP"] == "m.xdut.xip.mnmodel"


def test_the_program_fails_without_runs(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--config", "dsm2-nokit", "--root", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "FAIL" in done.stdout and "no such file" in done.stdout


# The deck runner, with ngspice

def test_a_deck_runs_and_prints_its_figures(tmp_path):
    cells = tmp_path / "given.spice"
    cells.write_text("* no cells\n")
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    figures = checks.run_deck(tmp_path, "divider", deck, cells)
    assert figures["half"] == pytest.approx(0.75)


def test_a_deck_with_an_error_fails(tmp_path):
    cells = tmp_path / "given.spice"
    cells.write_text("* no cells\n")
    deck = "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet half = v(nowhere)\nprint half\n.endc\n.end\n"
    with pytest.raises(checks.CheckError, match="ngspice failed"):
        checks.run_deck(tmp_path, "broken", deck, cells)


# The run's header values

BENCH_VALUES = """* nokit bench values
.param ota_input_common_mode = 0.2
.param ota_bias_current = 2u
.param ota_load_ff = 730
.param ota_output_common_mode = {vdd / 2}
.csparam int1_unit_ff = 53.8
.csparam cs1_units = 5
.csparam ci1_units = 24
.csparam oversampling_ratio = 128
"""


def header(tmp_path, temperature="27", values=BENCH_VALUES):
    param = tmp_path / "bench.param"
    param.write_text(values)
    return [".temp " + temperature, ".param vdd = 1.8", f'.include "{param}"', ".include cells.spice"], param


def test_header_values_are_read(tmp_path):
    lines, _ = header(tmp_path)
    values = checks.header_values(lines, tmp_path / "run.sp")
    assert values["temperature"] == 27 and values["vdd"] == 1.8 and values["ota_bias_current"] == 2e-6


@pytest.mark.parametrize("temperature", ["nan", "1e400", "hot"])
def test_a_temperature_that_is_not_a_number_names_the_deck(tmp_path, temperature):
    lines, _ = header(tmp_path, temperature=temperature)
    with pytest.raises(checks.CheckError, match=f"run.sp: temperature is '{temperature}', not a finite number"):
        checks.header_values(lines, tmp_path / "run.sp")


@pytest.mark.parametrize("old, new", [("730", "1e400"), ("730", "inf"), ("730", "{2*365}")])
def test_a_bench_value_that_is_not_a_number_names_bench_param(tmp_path, old, new):
    lines, param = header(tmp_path, values=BENCH_VALUES.replace(old, new))
    with pytest.raises(checks.CheckError) as error:
        checks.header_values(lines, tmp_path / "run.sp")
    print(error.value)
    assert str(error.value) == f"{param}: ota_load_ff is '{new}', not a finite number"


def test_a_missing_bench_value_or_file_fails(tmp_path):
    lines, param = header(tmp_path, values=BENCH_VALUES.replace(".csparam cs1_units = 5\n", ""))
    with pytest.raises(checks.CheckError, match="run.sp: no cs1_units"):
        checks.header_values(lines, tmp_path / "run.sp")
    param.unlink()
    with pytest.raises(checks.CheckError, match="bench.param, which is missing"):
        checks.header_values(lines, tmp_path / "run.sp")
