"""Saturation margin (benches/ota_op_margin.py): made-up device tables in ngspice's show layout, the least
margin over the conducting devices, and logs it must refuse."""
import subprocess
import sys

import pytest

import benchscripts

from test_beta_by_hand import ROOT

SCRIPT = ROOT / "benches" / "ota_op_margin.py"
margin = benchscripts.load("ota_op_margin")

WIDTH = 22


def block(devices, rows=("id", "vds", "vdsat", "vgs", "vth"), header=" BSIM4v5: Berkeley Short Channel IGFET Model-4"):
    """One block of a show table; devices is a list of (name, {param: value})."""
    lines = [header, "     device" + "".join(f"{name:>{WIDTH}}" for name, _ in devices),
             "      model" + "".join(f"{'xdut.x:nmodel':>{WIDTH}}" for _ in devices)]
    for row in rows:
        lines.append(f"{row:>11}" + "".join(f"{str(values[row]):>{WIDTH}}" for _, values in devices))
    return "\n".join(lines) + "\n\n"


def log(*blocks, before="idd_ua = 2.3e+01\n", after="Note: Simulation executed from .control section\n"):
    return before + "device table begins\n" + "".join(blocks) + "device table ends\n" + after


def device(id_, vds, vdsat, vgs=0.8, vth=0.5):
    return {"id": id_, "vds": vds, "vdsat": vdsat, "vgs": vgs, "vth": vth}


DUMMY = ("m.xdut.xdns.mnfet", device(0, 0, 0.04, 0, 0.55))


def run(tmp_path, text, env=None, args=None):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), *(args if args is not None else [str(path)])],
                          capture_output=True, text=True, cwd=ROOT, env=env)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout + done.stderr


def sat_margin(output):
    lines = [line for line in output.splitlines() if line.startswith("sat_margin_mv = ")]
    assert len(lines) == 1, output
    return float(lines[0].split(" = ")[1])


# Tables it reads

def test_least_margin_and_its_row(tmp_path):
    text = log(block([DUMMY, ("m.xdut.xsp.mpfet", device(7.5e-6, 0.18, 0.16)),
                      ("m.xdut.xip.mnfet", device(3.9e-6, 1.27, 0.05, 0.65, 0.71))]))
    code, output = run(tmp_path, text)
    assert code == 0
    assert sat_margin(output) == pytest.approx(20.0)
    assert "least margin: m.xdut.xsp.mpfet" in output
    assert "3 devices, 2 conducting" in output
    assert "weak saturation" in output


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_smaller_margin_wins_in_either_order(tmp_path, order):
    small = ("m.xdut.xa.mnfet", device(1e-6, 0.30, 0.20))
    large = ("m.xdut.xb.mnfet", device(1e-6, 0.31, 0.20))
    pair = [small, large] if order == "first" else [large, small]
    code, output = run(tmp_path, log(block(pair)))
    assert code == 0 and sat_margin(output) == pytest.approx(100.0)
    assert "least margin: m.xdut.xa.mnfet" in output


def test_blocks_of_two_model_families_are_joined(tmp_path):
    text = log(block([("m.xdut.xa.mnfet", device(1e-6, 0.5, 0.1))]),
               block([("m.xdut.xb.mpfet", device(1e-6, 0.2, 0.15))], header=" BSIM4v7: other family"))
    code, output = run(tmp_path, text)
    assert code == 0 and sat_margin(output) == pytest.approx(50.0)


@pytest.mark.parametrize("current, counted", [(0.99e-9, False), (1.01e-9, True)])
def test_a_device_just_under_one_nanoampere_is_left_out(tmp_path, current, counted):
    text = log(block([("m.xdut.xa.mnfet", device(1e-6, 0.5, 0.1)), ("m.xdut.xleak.mnfet", device(current, 0.11, 0.1))]))
    code, output = run(tmp_path, text)
    assert code == 0
    assert sat_margin(output) == pytest.approx(10.0 if counted else 400.0)


def test_a_device_out_of_saturation_gives_a_negative_margin(tmp_path):
    code, output = run(tmp_path, log(block([("m.xdut.xa.mnfet", device(1e-6, 0.099, 0.1))])))
    assert code == 0 and sat_margin(output) == pytest.approx(-1.0) and "triode" in output


def test_extracted_names_and_rows_without_threshold(tmp_path):
    text = log(block([("m.xdut.x12.msky_", device(2e-6, 0.3, 0.1)), ("m.xdut.x13.msky_", device(2e-6, 0.25, 0.1))],
                     rows=("id", "vds", "vdsat")))
    code, output = run(tmp_path, text)
    assert code == 0 and sat_margin(output) == pytest.approx(150.0)


def test_the_log_comes_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(log(block([("m.xdut.xa.mnfet", device(1e-6, 0.3, 0.1))])))
    code, output = run(tmp_path, None, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, args=[])
    assert code == 0 and sat_margin(output) == pytest.approx(200.0)


# Logs it must refuse

GOOD = [("m.xdut.xa.mnfet", device(1e-6, 0.3, 0.1)), ("m.xdut.xb.mnfet", device(2e-6, 0.4, 0.1))]


@pytest.mark.parametrize("text, says", [
    (log(block(GOOD)).replace("device table ends\n", ""), "no device table"),
    (log(block(GOOD)).replace("device table begins\n", ""), "no device table"),
    (log(block(GOOD)) + log(block(GOOD)), "one table expected"),
    (log(block(GOOD, rows=("id", "vds"))), "has no vdsat"),
    (log(block(GOOD)).replace(" 0.4\n", "0.4x\n", 1), "is not a number"),
    (log(block(GOOD)).replace("   0.4", "   nan", 1), "not a finite number"),
    (log(block([DUMMY])), "none of 1 devices carries"),
    (log(""), "holds no device"),
    (log(block(GOOD)).replace(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n", ""), "outside any block"),
])
def test_garbled_logs_fail(tmp_path, text, says):
    code, output = run(tmp_path, text)
    assert code != 0 and "FAIL" in output and says in output
    assert "sat_margin_mv" not in output


def test_a_row_short_of_a_value_fails(tmp_path):
    text = log(block(GOOD))
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.strip().startswith("vds "))
    lines[index] = lines[index].rsplit(None, 1)[0]
    code, output = run(tmp_path, "\n".join(lines) + "\n")
    assert code != 0 and "has 1 values for 2 devices" in output


def test_a_missing_log_fails(tmp_path):
    code, output = run(tmp_path, None)
    assert code != 0 and "no such file" in output


def test_no_log_and_no_signoff_dir_fails(tmp_path):
    code, output = run(tmp_path, None, env={"PATH": "/usr/bin:/bin"}, args=[])
    assert code != 0 and "SIGNOFF_DIR is not set" in output


def test_region_names():
    assert margin.region(device(0, 0, 0.04)) == "off"
    assert margin.region(device(1e-6, 0.2, 0.1, vgs=0.4, vth=0.5)) == "weak saturation"
    assert margin.region(device(1e-6, 0.05, 0.1)) == "triode"


# PSP's OSDI devices beside BSIM4's

def psp_device(ids, vds, vdss, vgs=0.27, vth=0.31):
    return {"ids": ids, "vds": vds, "vdss": vdss, "vgs": vgs, "vth": vth}


PSP_HEADER = " PSP103VA: A simulator independent device loaded with OSDI"


def test_psp_rows_are_read_as_id_and_vdsat(tmp_path):
    text = log("No matching instances or models\n",
               block([("n.xdut.xkb1.nsg13_lv_", psp_device(2.0e-6, 0.51, 0.11)),
                      ("n.xdut.xsp.nsg13_lv_", psp_device(2.0e-6, 0.30, 0.12))],
                     rows=("ids", "vds", "vdss", "vgs", "vth"), header=PSP_HEADER))
    code, output = run(tmp_path, text)
    assert code == 0
    assert sat_margin(output) == pytest.approx(180.0)
    assert "least margin: n.xdut.xsp.nsg13_lv_" in output


def test_a_table_of_no_device_of_either_kind_fails(tmp_path):
    code, output = run(tmp_path, log("No matching instances or models\n", "No matching instances or models\n"))
    assert code == 1 and "holds no device" in output


def test_another_line_outside_a_block_still_fails(tmp_path):
    code, output = run(tmp_path, log("No matching instances\n"))
    assert code == 1 and "lies outside any block" in output


def test_a_block_with_both_names_of_the_current_fails(tmp_path):
    values = psp_device(2.0e-6, 0.51, 0.11)
    values["id"] = 2.0e-6
    text = log(block([("n.xdut.xa.nsg13_lv_", values)], rows=("ids", "id", "vds", "vdss"), header=PSP_HEADER))
    code, output = run(tmp_path, text)
    assert code == 1 and "appears twice" in output
