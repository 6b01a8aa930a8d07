"""Feedback factor by hand (benches/beta_by_hand.py): small made-up netlists whose beta is known, MIM units
from the kits' densities, and inputs it must refuse."""
import pathlib
import subprocess
import sys

import pytest

import benchscripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "beta_by_hand.py"


hand = benchscripts.load("beta_by_hand")

PORTS = "CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS"
PARAMS = "* nokit bench values\n.csparam cs1_units = 1\n.csparam ci1_units = 3\n"


def write(path, text):
    path.write_text(text)
    return path


def netlist(body, cell="capcc_int1", ports=PORTS):
    return f"* made-up cells\n.subckt {cell} {ports}\n{body}.ends\n"


def two_capacitors(ci_p="3p", cs_p="1p", ci_n="3p", cs_n="1p", extra=""):
    return netlist(f"C1 CIP_TOP CIP_BOT {ci_p}\nC2 CSP_TOP CSP_BOT {cs_p}\n"
                   f"C3 CIN_TOP CIN_BOT {ci_n}\nC4 CSN_TOP CSN_BOT {cs_n}\n{extra}")


def run(tmp_path, text, kit="sky130", cell="capcc_int1", params=PARAMS):
    """The program's exit code and output on a made-up netlist and bench values."""
    path = write(tmp_path / "cells.spice", text) if text is not None else tmp_path / "cells.spice"
    values = write(tmp_path / "bench.param", params)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--kit", kit, "--cell", cell,
                           "--params", str(values)], capture_output=True, text=True, cwd=ROOT)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    """name -> value of every 'name = value' line the program prints."""
    found = {}
    for line in output.splitlines():
        name, equals, rest = line.partition(" = ")
        if equals:
            found[name] = float(rest.split()[0])
    return found


def beta_of(tmp_path, text):
    path = write(tmp_path / "cells.spice", text)
    ports, capacitors, units = hand.read_cell(path, "capcc_int1", "nodevice", 2.0, 0.19)
    beta, groups = hand.solve_beta(ports, capacitors)
    return beta


# Networks known by hand

def test_two_capacitors_a_side(tmp_path):
    beta = beta_of(tmp_path, two_capacitors())
    assert beta["P"] == pytest.approx(0.75) and beta["N"] == pytest.approx(0.75)


def test_coupling_between_the_sides_counts_twice(tmp_path):
    # Each side sees the other at minus its voltage: beta = Ci / (Ci + Cs + 2 Cc)
    beta = beta_of(tmp_path, two_capacitors(extra="C5 CSP_TOP CIN_TOP 0.5p\n"))
    assert beta["P"] == pytest.approx(3 / 5) and beta["N"] == pytest.approx(3 / 5)


def test_tops_of_one_side_are_one_node(tmp_path):
    beta = beta_of(tmp_path, two_capacitors(extra="C5 CSP_TOP CIP_TOP 7p\n"))
    assert beta["P"] == pytest.approx(0.75)


def test_output_to_ground_changes_nothing(tmp_path):
    beta = beta_of(tmp_path, two_capacitors(extra="C5 CIP_BOT VSS 2p\nC6 CSP_BOT VSS 2p\n"))
    assert beta["P"] == pytest.approx(0.75)


def test_series_capacitors_through_an_inner_node(tmp_path):
    beta = beta_of(tmp_path, two_capacitors(ci_p="1f", extra="C5 CIP_TOP inner 6p\nC6 inner CIP_BOT 6p\n"))
    assert beta["P"] == pytest.approx((3 + 1e-3) / (4 + 1e-3))


def test_an_island_of_inner_nodes_is_left_out(tmp_path):
    beta = beta_of(tmp_path, two_capacitors(extra="C5 island_a island_b 1p\n"))
    assert beta["P"] == pytest.approx(0.75)


@pytest.mark.parametrize("loaded, worse", [("P", "p"), ("N", "n")])
def test_the_worse_side_is_reported(tmp_path, loaded, worse):
    code, output = run(tmp_path, two_capacitors(extra=f"C5 CS{loaded}_TOP VSS 1p\n"))
    values = figures(output)
    assert code == 0
    assert values[f"beta_{worse}"] == pytest.approx(0.6, abs=1e-6)
    assert values["beta_ideal"] == pytest.approx(0.75, abs=1e-6)
    assert values["beta_ratio"] == pytest.approx(0.8, abs=1e-6)
    assert f"(side {loaded})" in output


# MIM units from W, L and m

def test_units_in_micrometres_by_the_kits_densities(tmp_path):
    # 5 x 5 um: 2.00 fF/um^2 x 25 + 0.19 fF/um x 20 = 53.8 fF a unit
    unit = "sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    body = (f"X1 CIP_TOP CIP_BOT {unit} m=3\nX2 CSP_TOP CSP_BOT {unit}\nX3 CIN_TOP CIN_BOT {unit} m=3\n"
            f"X4 CSN_TOP CSN_BOT {unit}\nX5 VSS VSS {unit} m=9\nC1 CSN_TOP VSS 53.8f\n")
    code, output = run(tmp_path, netlist(body))
    values = figures(output)
    assert code == 0 and "17 MIM units" in output
    assert values["beta_p"] == pytest.approx(0.75, abs=1e-6) and values["beta_n"] == pytest.approx(0.6, abs=1e-6)


def test_units_in_metres_by_the_kits_densities(tmp_path):
    # 5 x 5 um: 1.50 fF/um^2 x 25 + 0.19 fF/um x 20 = 41.3 fF a unit
    unit = "cap_cmim w=5u l=5u"
    body = (f"X1 CIP_TOP CIP_BOT {unit} m=3\nX2 CSP_TOP CSP_BOT {unit}\nX3 CIN_TOP CIN_BOT {unit} m=3\n"
            f"X4 CSN_TOP CSN_BOT {unit}\nC1 CSP_TOP VSS 41.3f\n")
    code, output = run(tmp_path, netlist(body), kit="sg13g2")
    values = figures(output)
    assert code == 0
    assert values["beta_p"] == pytest.approx(0.6, abs=1e-6) and values["beta_n"] == pytest.approx(0.75, abs=1e-6)


def test_continuation_lines_are_joined(tmp_path):
    body = ("X1 CIP_TOP CIP_BOT cap_cmim\n+ w=5u l=5u m=3\nX2 CSP_TOP CSP_BOT cap_cmim w=5u l=5u\n"
            "X3 CIN_TOP CIN_BOT cap_cmim w=5u\n+ l=5u m=3\nX4 CSN_TOP CSN_BOT cap_cmim w=5u l=5u\n")
    code, output = run(tmp_path, netlist(body), kit="sg13g2")
    assert code == 0 and figures(output)["beta_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_three_groups_take_their_counts(tmp_path):
    ports = "CSP_TOP CSP_BOT CDP_TOP CDP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CDN_TOP CDN_BOT CIN_TOP CIN_BOT VSS"
    body = "".join(f"C{i} C{g}{s}_TOP C{g}{s}_BOT {v}p\n"
                   for i, (g, s, v) in enumerate([(g, s, v) for s in "PN" for g, v in (("S", 12), ("D", 5), ("I", 23))]))
    params = "* nokit\n.csparam cs2_units = 12\n.csparam cd2_units = 5\n.csparam ci2_units = 23\n"
    code, output = run(tmp_path, netlist(body, cell="capcc_int2", ports=ports), cell="capcc_int2", params=params)
    values = figures(output)
    assert code == 0
    assert values["beta_ideal"] == pytest.approx(23 / 40, abs=1e-6) and values["beta_ratio"] == pytest.approx(1, abs=1e-6)


# Inputs it must refuse

def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path, None)
    assert code != 0 and "FAIL" in output and "no such file" in output


def test_missing_subcircuit_fails(tmp_path):
    code, output = run(tmp_path, two_capacitors().replace("capcc_int1", "capcc_int9"))
    assert code != 0 and "no subcircuit capcc_int1" in output


def test_subcircuit_without_ends_fails(tmp_path):
    code, output = run(tmp_path, two_capacitors().replace(".ends\n", ""))
    assert code != 0 and "has no .ends" in output


@pytest.mark.parametrize("line", ["C5 CSP_TOP VSS 1.2x", "C5 CSP_TOP VSS", "C5 CSP_TOP VSS -1f", "R5 CSP_TOP VSS 10",
                                  "X5 CSP_TOP VSS nodevice w=5 l=5", "X5 CSP_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=5",
                                  "X5 CSP_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 nf=2",
                                  "X5 CSP_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1.5", ".param x = 1",
                                  "C5 CSP_TOP VSS 1e400", "C5 CSP_TOP VSS 1e-400", "C5 CSP_TOP VSS nan",
                                  "C5 CSP_TOP VSS inf", "X5 CSP_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1e400 l=5",
                                  "X5 CSP_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1e400"])
def test_garbled_line_fails_and_names_it(tmp_path, line):
    code, output = run(tmp_path, two_capacitors(extra=line + "\n"))
    assert code != 0 and "FAIL" in output and "line 7" in output, output


def test_capacitances_that_sum_past_a_double_fail(tmp_path):
    # each value is finite, their sum on the summing node is not
    code, output = run(tmp_path, two_capacitors(extra="C5 CSP_TOP VSS 1.7e308\nC6 CSP_TOP VSS 1.7e308\n"))
    assert code != 0 and "FAIL" in output and "cells.spice: side P solves to beta" in output
    assert "beta_p =" not in output


@pytest.mark.parametrize("density, message", [
    ("area_ff_um2 1e400\nperimeter_ff_um 0.19", "key 'cap density area_ff_um2' is '1e400', not a finite number"),
    ("area_ff_um2 2.00\nperimeter_ff_um nan", "key 'cap density perimeter_ff_um' is 'nan', not a finite number"),
    ("area_ff_um2 2.00\nperimeter_ff_um 1e-400", "key 'cap density perimeter_ff_um' is '1e-400'"),
    ("area_ff_um2 2.00", "key 'cap density' has no perimeter_ff_um"),
    ("area_ff_um2", "key 'cap density' holds 'area_ff_um2', not 'name value'"),
])
def test_kit_densities_that_are_not_finite_numbers_fail(monkeypatch, density, message):
    facts = {("cap", "device"): "sky130_fd_pr__cap_mim_m3_1", ("cap", "density"): density}
    monkeypatch.setattr(hand, "kit_fact", lambda kit, *keys: facts[keys])
    with pytest.raises(hand.HandError) as error:
        hand.mim_facts("sky130")
    print(error.value)
    assert str(error.value).startswith("kits/sky130.tcl: ") and message in str(error.value)


def test_unknown_kit_fails(tmp_path):
    code, output = run(tmp_path, two_capacitors(), kit="nokit")
    assert code != 0 and "kits/nokit.tcl: unknown kit 'nokit'" in output


@pytest.mark.parametrize("ports, says", [(PORTS.replace(" CIN_BOT", ""), "group CIN lacks its BOT port"),
                                         (PORTS.replace(" VSS", ""), "no VSS port"),
                                         (PORTS + " OUT", "port OUT is neither"),
                                         (PORTS + " CDP_TOP CDP_BOT", "sides differ")])
def test_ports_of_another_kind_fail(tmp_path, ports, says):
    code, output = run(tmp_path, netlist("C1 CIP_TOP CIP_BOT 3p\n", ports=ports))
    assert code != 0 and says in output


def test_summing_node_with_no_capacitance_fails(tmp_path):
    code, output = run(tmp_path, netlist("C1 CIP_TOP CIP_BOT 3p\nC2 CSP_TOP CSP_BOT 1p\n"))
    assert code != 0 and "summing node N has no capacitance" in output


@pytest.mark.parametrize("params, says", [("* nokit\n.csparam cs1_units = 1\n", "ci1_units: missing"),
                                          ("* nokit\n.csparam cs1_units = 1\n.csparam ci1_units = 2.5\n",
                                           "ci1_units: missing or not a whole number")])
def test_missing_unit_count_fails(tmp_path, params, says):
    code, output = run(tmp_path, two_capacitors(), params=params)
    assert code != 0 and says in output


def test_missing_bench_values_fail(tmp_path):
    path = write(tmp_path / "cells.spice", two_capacitors())
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--kit", "sky130", "--cell", "capcc_int1",
                           "--params", str(tmp_path / "gone.param")], capture_output=True, text=True)
    assert done.returncode != 0 and "gone.param: no such file" in done.stdout


def test_plate_sides_below_a_millimetre_read_as_metres():
    assert hand.micrometres(5.0) == 5.0 and hand.micrometres(5e-6) == pytest.approx(5.0)
    assert hand.micrometres(1.01e-3) == 1.01e-3 and hand.micrometres(0.99e-3) == pytest.approx(990)
