"""OTA checks (benches/ota_checks.py): the hand estimates and the input checks on known numbers, each bound
just inside and just past, runs, files and figures it must refuse, and the input decks on stand-in cells. The
deck runner needs ngspice and fails without it."""
import math
import re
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


# The second simulation of the OTA's input on known numbers

def admittance_figures(cin_10_ff=100.0, cin_ugf_ff=50.0, gain=1000.0, frequency_ugf=1e7):
    """An admittance deck's printed figures for given capacitances and a real gain at 10 Hz."""
    return {"y10_re": 1e-14, "y10_im": 2 * math.pi * 10 * cin_10_ff * 1e-15, "a10_re": gain, "a10_im": 0.0,
            "yugf_re": 1e-8, "yugf_im": 2 * math.pi * frequency_ugf * cin_ugf_ff * 1e-15, "augf_re": 1.0, "augf_im": -1.0}


def array_figures(ci_ff=1000.0, total_ff=1300.0):
    omega = 2 * math.pi * checks.ARRAY_FREQUENCY
    return {"yci_re": 0.0, "yci_im": omega * ci_ff * 1e-15, "ytotal_re": 0.0, "ytotal_im": omega * total_ff * 1e-15}


def test_capacitance_from_an_admittance():
    assert checks.capacitance_ff(2 * math.pi * 1e6 * 100e-15, 1e6) == pytest.approx(100.0)


def test_capacitance_refuses_a_zero_frequency():
    with pytest.raises(checks.CheckError, match="no capacitance"):
        checks.capacitance_ff(1e-9, 0.0)


@pytest.mark.parametrize("high, low", [(500.0, 400.0), (400.0, 500.0)])
def test_second_input_on_known_numbers_takes_the_smaller_edge(high, low):
    second = checks.second_input(admittance_figures(), array_figures(), 1e7,
                                 [admittance_figures(gain=high), admittance_figures(gain=low)])
    assert second["cin_10_ff"] == pytest.approx(100.0) and second["cin_ugf_ff"] == pytest.approx(50.0)
    assert second["ci_ff"] == pytest.approx(1000.0) and second["total_ff"] == pytest.approx(1300.0)
    assert second["beta"] == pytest.approx(1000.0 / 1400.0)
    assert second["beta_array"] == pytest.approx(1000.0 / 1300.0)
    assert second["gain_10_db"] == pytest.approx(60.0)
    assert second["gain_06_db"] == pytest.approx(20 * math.log10(400.0))


@pytest.mark.parametrize("admittance, array, match", [
    (admittance_figures(cin_10_ff=-5.0), array_figures(), "cin_10_ff -5 fF"),
    (admittance_figures(), array_figures(ci_ff=0.0), "ci_ff 0 fF"),
    (admittance_figures(), array_figures(total_ff=math.nan), "total_ff nan fF"),
    (admittance_figures(gain=0.0), array_figures(), "gain 0 at 10 Hz"),
])
def test_second_input_refuses_what_is_not_a_capacitance_or_a_gain(admittance, array, match):
    with pytest.raises(checks.CheckError, match=match):
        checks.second_input(admittance, array, 1e7, [admittance_figures()])


def test_second_input_refuses_no_deck_at_the_swing_edges():
    with pytest.raises(checks.CheckError, match="swing's edges"):
        checks.second_input(admittance_figures(), array_figures(), 1e7, [])


def test_the_admittance_deck_holds_the_summing_nodes_as_ota_loop_does():
    bench = (ROOT / "benches" / "ota_loop.sp").read_text()
    henry = float(re.search(r"^\.param dc_path_henry = (\S+)$", bench, re.MULTILINE).group(1))
    deck = checks.admittance_deck(["* header"], 1e7).splitlines()
    paths = [line.split() for line in deck if "sum_p" in line.split() or "sum_n" in line.split()]
    assert [path[0] for path in paths if path[0][0] in "RrLl"] == ["Ldc_p", "Ldc_n"]
    assert all(float(path[3]) == henry for path in paths if path[0].startswith("Ldc"))


SECOND = {"cin_10_ff": 100.0, "cin_ugf_ff": 50.0, "beta": 0.8, "gain_10_db": 75.0, "gain_06_db": 67.0}
LOOP = {"ota_input_lf_ff": 100.0, "ota_input_ff": 50.0, "beta_ota": 0.8, "dc_gain_db": 75.0, "gain_06_db": 67.0,
        "ugf_mhz": 15.0}


@pytest.mark.parametrize("row, figure, value, ok", [
    (0, "ota_input_lf_ff", 100.99, True), (0, "ota_input_lf_ff", 101.01, False),
    (0, "ota_input_lf_ff", 99.01, True), (0, "ota_input_lf_ff", 98.99, False),
    (1, "ota_input_ff", 50.49, True), (1, "ota_input_ff", 50.51, False),
    (1, "ota_input_ff", 49.51, True), (1, "ota_input_ff", 49.49, False),
    (2, "beta_ota", 0.8039, True), (2, "beta_ota", 0.8041, False),
    (2, "beta_ota", 0.7961, True), (2, "beta_ota", 0.7959, False),
    (3, "dc_gain_db", 75.029, True), (3, "dc_gain_db", 75.031, False),
    (3, "dc_gain_db", 74.971, True), (3, "dc_gain_db", 74.969, False),
    (4, "gain_06_db", 67.029, True), (4, "gain_06_db", 67.031, False),
    (4, "gain_06_db", 66.971, True), (4, "gain_06_db", 66.969, False),
    (0, "ota_input_lf_ff", math.nan, False), (4, "gain_06_db", math.nan, False),
])
def test_input_bounds_just_inside_and_just_past(row, figure, value, ok):
    rows = checks.input_comparisons({**LOOP, figure: value}, SECOND)
    assert [verdict for _, _, _, verdict, _, _ in rows] == [ok if k == row else True for k in range(5)]


def test_the_input_rows_compare_the_bench_with_the_second_figures():
    rows = checks.input_comparisons(LOOP, {**SECOND, "cin_10_ff": 50.0})
    assert rows[0][1:4] == (100.0, 50.0, False)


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


LOOP_LOG = {"loop_gain_db": 72.98, "ugf_mhz": 15.45, "pm_deg": 81.8, "beta_ota": 0.780, "beta_array": 0.828,
            "beta_ota_ugf": 0.802, "dc_gain_db": 75.14, "ci_ff": 1273.1, "ota_input_ff": 49.7,
            "ota_input_lf_ff": 93.3, "vod_high_v": 1.08, "vod_low_v": -1.08, "gain_06_db": 67.17}


def write_benches(root, loop_log):
    """Runs of the three benches under root, their header including a bench.param with the values read."""
    param = root / "bench.param"
    param.write_text("".join(f".param {name} = {value}\n" for name, value in {
        "ota_input_common_mode": 0.2, "ota_bias_current": "2u", "ota_load_ff": 730, "int1_unit_ff": 53.8,
        "cs1_units": 5, "ci1_units": 24, "oversampling_ratio": 128}.items()))
    run_sp = f'* run\n.temp 27\n.param vdd=1.8\n.include "{param}"\n.include cells.spice\nX1 a b c\n'
    logs = {"ota_op": "idd_ua = 27.7\n", "ota_noise": "vn_white_nv = 31.6\nenbw_mhz = 23.9\nfolded_uv = 13.6\n",
            "ota_loop": loop_log}
    for bench, log in logs.items():
        write_run(checks.run_folder("dsm2-nokit", bench, "tt", root), run_sp=run_sp, log=log)


@pytest.mark.parametrize("line, message", [
    (None, "ota_loop: no ota_input_lf_ff"),
    ("ota_input_lf_ff = 9.3e+01x\n", "ota_loop: no ota_input_lf_ff"),
    ("ota_input_lf_ff = nan\n", "ota_loop: ota_input_lf_ff not finite"),
])
def test_the_program_fails_on_a_missing_or_garbled_input_figure(tmp_path, line, message):
    log = "".join(f"{name} = {value}\n" for name, value in LOOP_LOG.items() if name != "ota_input_lf_ff")
    write_benches(tmp_path, log + (line or ""))
    done = subprocess.run([sys.executable, str(SCRIPT), "--config", "dsm2-nokit", "--root", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and f"FAIL: {message}" in done.stdout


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


# The input decks, with ngspice on stand-in cells of known capacitance and gain

STAND_IN_CELLS = """* stand-in cells: an OTA of 50 fF inputs and differential gain 2 gm R = 2000, an array of known capacitors
.subckt ota_fc INP INN OUTP OUTN VCMFB IBIAS VDD VSS
Cip INP VSS 50f
Cin INN VSS 50f
Gp VSS OUTP INP INN 100u
Gn VSS OUTN INN INP 100u
Rp OUTP mid 10meg
Rn OUTN mid 10meg
Rtop VDD mid 1k
Rbottom mid VSS 1k
Rbias IBIAS VSS 1meg
Rcmfb VCMFB VSS 1meg
.ends
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
Csp CSP_TOP CSP_BOT 250f
Cip CIP_TOP CIP_BOT 1000f
Cpp CIP_TOP VSS 20f
Cxp CIP_TOP CIN_BOT 5f
Csn CSN_TOP CSN_BOT 250f
Cin CIN_TOP CIN_BOT 1000f
Cpn CIN_TOP VSS 20f
Cxn CIN_TOP CIP_BOT 5f
.ends
"""
STAND_IN_HEADER = ["* stand-in header", ".param vdd=1.8", ".param ota_load_ff=730", ".param ota_bias_current=2u",
                   ".param ota_input_common_mode=0.2", ".param ota_output_common_mode=0.9", ".include cells.spice"]


def test_the_array_deck_reads_ci_less_the_crossed_coupling_and_the_node_total(tmp_path):
    cells = tmp_path / "given.spice"
    cells.write_text(STAND_IN_CELLS)
    array = checks.run_deck(tmp_path, "array", checks.array_deck(STAND_IN_HEADER), cells)
    assert checks.capacitance_ff(array["yci_im"], checks.ARRAY_FREQUENCY) == pytest.approx(995.0, rel=1e-4)
    assert checks.capacitance_ff(array["ytotal_im"], checks.ARRAY_FREQUENCY) == pytest.approx(1275.0, rel=1e-4)


def test_the_admittance_deck_reads_the_input_and_the_gain(tmp_path):
    cells = tmp_path / "given.spice"
    cells.write_text(STAND_IN_CELLS)
    deck = checks.admittance_deck(STAND_IN_HEADER, 1e6, output_v=0.5)
    assert "(0.5 - v(out_p) + v(out_n))" in deck
    figures = checks.run_deck(tmp_path, "admittance", deck, cells)
    assert checks.capacitance_ff(figures["y10_im"], 10.0) == pytest.approx(50.0, rel=1e-3)
    assert checks.capacitance_ff(figures["yugf_im"], 1e6) == pytest.approx(50.0, rel=1e-3)
    assert checks.gain_db(figures, "stand-in") == pytest.approx(20 * math.log10(2000.0), abs=0.02)
