"""CMFB start check (benches/cmfb_start_check.py): the charge-sharing estimate's steps against hand values, the
readers of its inputs, and a whole run on stand-in cells of known capacitance, with counts just inside and just
past the bound. Without ngspice or tclsh on PATH the cases that need them fail."""
import math
import pathlib

import pytest

import benchscripts

check = benchscripts.load("cmfb_start_check")
CheckError = check.CheckError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---- the estimate's steps -----------------------------------------------------------------------------

def test_share_of_the_sampling_units():
    assert check.share_a_cycle(900, 100) == pytest.approx(0.1)


@pytest.mark.parametrize("vcmfb_ff, sampling_ff", [(0, 100), (900, 0), (-900, 100)])
def test_share_without_positive_capacitances_fails(vcmfb_ff, sampling_ff):
    with pytest.raises(CheckError, match="must both be positive"):
        check.share_a_cycle(vcmfb_ff, sampling_ff)


def test_slew_halving_a_cycle_takes_two_cycles_to_a_quarter():
    assert check.slew_cycles(0.5, 1.0, 0.25, 0.0) == pytest.approx(2.0)
    assert check.slew_cycles(0.5, -1.0, -0.25, 0.0) == pytest.approx(2.0)


def test_slew_toward_a_target_off_zero():
    # From 1.8 V toward -0.2 V at a tenth a cycle, down to 0.6 V: ln(2 / 0.8) / -ln(0.9)
    assert check.slew_cycles(0.1, 1.8, 0.6, -0.2) == pytest.approx(math.log(2.5) / -math.log(0.9))


@pytest.mark.parametrize("stop_v, target_v", [(-0.1, 0.0), (1.2, 0.0), (0.6, 0.6), (0.6, 0.8)])
def test_slew_to_a_level_off_the_way_fails(stop_v, target_v):
    with pytest.raises(CheckError, match="does not lie between"):
        check.slew_cycles(0.1, 1.0, stop_v, target_v)


@pytest.mark.parametrize("share", [0, 1, -0.1, 1.5])
def test_slew_with_a_share_outside_zero_to_one_fails(share):
    with pytest.raises(CheckError, match="is not between 0 and 1"):
        check.slew_cycles(share, 1.8, 0.6, 0.0)


def test_settle_halving_from_vcm_to_5_mv():
    assert check.settle_cycles(1, 1, 0.9) == pytest.approx(math.log2(180))
    assert check.settle_cycles(1, 1, -0.9) == pytest.approx(math.log2(180))


def test_settle_with_two_sampling_units_falls_by_a_third():
    assert check.settle_cycles(1, 2, 0.9) == pytest.approx(math.log(180) / math.log(3))


@pytest.mark.parametrize("error_v", [0.005, 0.001, 0])
def test_settle_from_inside_the_window_fails(error_v):
    with pytest.raises(CheckError, match="is not outside the window"):
        check.settle_cycles(1, 1, error_v)


@pytest.mark.parametrize("measured, ok", [(11.9, True), (12.1, False), (8.1, True), (7.9, False)])
def test_agreement_just_inside_and_just_past_a_fifth_either_way(measured, ok):
    assert check.agrees(measured, 10.0) is ok


@pytest.mark.parametrize("expected", [0, -10.0])
def test_agreement_with_no_positive_estimate_fails(expected):
    assert check.agrees(10.0, expected) is False


# ---- the readers ----------------------------------------------------------------------------------------

CELLS = """* cells
.subckt other A B
Cw1 spt A 9f
.ends
.subckt cmfb_sc OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS
X19 spt spb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw1 spt spb 3e-15
Cw2 snb snt 2f
Cw3 VBIAS spt 4e-15
Cw4 snt OUTP 1e-15
Cw5 VCMFB spt 7e-15
Cw6 snt spt 5e-15
Cw7 VSS VCMFB 6e-15
Cw8 spb VSS 8e-15
.ends
"""


def test_parasitics_split_into_bottoms_and_other_nets_whichever_net_comes_first(tmp_path):
    # Bottoms 3 + 2 fF; others 4 + 1 fF; a top to VCMFB or to the other top, and nets without a top, left out
    bottoms, tops = check.sampling_parasitics(write(tmp_path / "cells.spice", CELLS))
    assert (bottoms, tops) == (pytest.approx(5.0), pytest.approx(5.0))


def test_schematic_without_parasitics_gives_none(tmp_path):
    cells = write(tmp_path / "cells.spice", ".subckt cmfb_sc A B\nXCSP SPT SPB cap W=5 L=5 m=1\n.ends\n")
    assert check.sampling_parasitics(cells) == (0.0, 0.0)


@pytest.mark.parametrize("text, message", [
    (".subckt other A\n.ends\n", "0 '.subckt cmfb_sc' lines"),
    (".subckt cmfb_sc A\n.ends\n.subckt cmfb_sc A\n.ends\n", "2 '.subckt cmfb_sc' lines"),
    (".subckt cmfb_sc A\nCw1 spt spb 3x\n.ends\n", "Cw1: '3x' is not a capacitance"),
    (".subckt cmfb_sc A\nCw1 spt spb -3f\n.ends\n", "Cw1: '-3f' is not a capacitance"),
    (".subckt cmfb_sc A\nCw1 spt spb 3f\n", "has no .ends"),
])
def test_garbled_cells_file_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        check.sampling_parasitics(write(tmp_path / "cells.spice", text))


SIZES = "set sizes [dict create]\ndict set sizes cmfb_sc {w 5.0 l 5.0 sense 1 sample 2 switch {wn 1.0}}\n"


def test_units_read_from_sizes(tmp_path):
    assert check.cmfb_units(write(tmp_path / "sizes.tcl", SIZES)) == (1, 2, 5.0, 5.0)


@pytest.mark.parametrize("text", [SIZES.replace(" sample 2", ""), SIZES.replace("sample 2", "sample two"),
                                  SIZES.replace("sample 2", "sample 0"), SIZES.replace(" l 5.0", ""),
                                  "set sizes [dict create]\n"])
def test_sizes_without_both_counts_and_the_unit_fail(tmp_path, text):
    with pytest.raises(CheckError, match="cmfb_sc sense, sample, w and l not read"):
        check.cmfb_units(write(tmp_path / "sizes.tcl", text))


@pytest.mark.parametrize("size", ["w 5x", "w -5.0", "w 0"])
def test_sizes_with_a_garbled_unit_fail(tmp_path, size):
    with pytest.raises(CheckError, match="are not sizes"):
        check.cmfb_units(write(tmp_path / "sizes.tcl", SIZES.replace("w 5.0", size)))


@pytest.mark.parametrize("width, length, expected", [(5.0, 5.0, 53.8), (4.0, 4.0, 35.04), (4.0, 6.0, 51.8)])
def test_unit_from_the_kits_densities(width, length, expected):
    # 2.00 fF/um^2 and 0.19 fF/um on SKY130: the first array's unit, 53.8 fF, and the second's, 51.8 fF
    assert check.unit_ff("sky130", width, length) == pytest.approx(expected)


def test_unit_of_an_unknown_kit_fails():
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        check.unit_ff("nokit", 5.0, 5.0)


def test_missing_sizes_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check.cmfb_units(tmp_path / "sizes.tcl")


def test_figures_read_and_a_missing_or_infinite_one_fails(tmp_path):
    figures = check.read_figures("x = 1\nvcmfb_vdd_out_vss_cycles = 17\nnoise = nan\nword = high\n", "log")
    assert check.need(figures, ["vcmfb_vdd_out_vss_cycles"], "log") == {"vcmfb_vdd_out_vss_cycles": 17.0}
    with pytest.raises(CheckError, match="no absent"):
        check.need(figures, ["absent"], "log")
    with pytest.raises(CheckError, match="noise not finite"):
        check.need(figures, ["noise"], "log")
    with pytest.raises(CheckError, match="no 'name = number' line"):
        check.read_figures("nothing here\n", "log")


# ---- a whole run on stand-in cells -----------------------------------------------------------------

# Take the values a run's header would hold, with VBIAS at 2 uA x 300 kohm = 0.6 V
HEADER = """* run at tt
.param vdd=1.8
.param ota_bias_current = 2u
.param ota_output_common_mode = 0.9
.param ota_input_common_mode = 0.2
.include cells.spice
"""

# Stand in for the cells: 1000 fF on VCMFB in the OTA, two 53.8 fF sensing units (the kit's 5 x 5 um unit),
# and sampling units whose tops
# hold 2 fF to their bottoms and 5 fF to VBIAS a side; the units are subcircuits, as a kit's MIM devices are,
# and 1 Tohm resistors give the floating plates a DC path
STAND_IN = """.subckt unit_cap T B
C1 T B 53.8f
.ends
.subckt ota_fc INP INN OUTP OUTN VCMFB IBIAS VDD VSS
Cgate VCMFB VSS 1000f
Rbias IBIAS VSS 300k
.ends
.subckt cmfb_sc OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS
Xcp VCMFB OUTP unit_cap
Xcn VCMFB OUTN unit_cap
Xsp spt spb unit_cap
Xsn snt snb unit_cap
Cw1 spt spb 2f
Cw2 snt snb 2f
Cw3 spt VBIAS 5f
Cw4 snt VBIAS 5f
Rspt spt VSS 1e12
Rspb spb VSS 1e12
Rsnt snt VSS 1e12
Rsnb snb VSS 1e12
.ends
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
.ends
"""

# Estimate by hand for the stand-in
# C 1107.6 fF; moving 2 x 53.8 + 4 + 10 = 121.6 fF; target (111.6 x -0.3 + 10 x 0.6) / 121.6 V; 7.49 cycles to 5 mV
SHARE = 121.6 / (1107.6 + 121.6)
TARGET = (111.6 * -0.3 + 10 * 0.6) / 121.6
EXPECTED = math.log((1.8 - TARGET) / (0.6 - TARGET)) / -math.log(1 - SHARE) + math.log2(180)

# Read the kit's densities and the stand-in's sizes
CONFIG = "dsm2-sky130"


def stand_in_root(tmp_path, count, log=None, sizes=SIZES.replace("sample 2", "sample 1")):
    folder = check.run_folder(CONFIG, "tt", tmp_path)
    write(folder / "run.sp", HEADER + "* the bench's own lines\n")
    write(folder / "cells.spice", STAND_IN)
    write(folder / "run.log", log if log is not None else f"vcmfb_vdd_out_vss_cycles = {count}\n")
    write(tmp_path / "design" / "sky130" / "sizes.tcl", sizes)
    return tmp_path


@pytest.mark.parametrize("ratio, status", [(1.19, 0), (1.21, 1), (0.81, 0), (0.79, 1)])
def test_a_count_just_inside_or_just_past_the_bound(tmp_path, ratio, status):
    root = stand_in_root(tmp_path, EXPECTED * ratio)
    assert check.main(["--config", CONFIG, "--root", str(root)]) == status


def test_the_stand_in_gives_its_known_capacitance(tmp_path, capsys):
    root = stand_in_root(tmp_path, round(EXPECTED))
    assert check.main(["--config", CONFIG, "--root", str(root)]) == 0
    output = capsys.readouterr().out
    assert "VCMFB 1108 fF" in output and "121.6 fF" in output and f"{SHARE:.4f} a cycle" in output, output


def test_a_run_without_the_starts_count_fails(tmp_path, capsys):
    root = stand_in_root(tmp_path, 0, log="cmfb_start_cycles = 17\n")
    assert check.main(["--config", CONFIG, "--root", str(root)]) == 1
    assert "no vcmfb_vdd_out_vss_cycles" in capsys.readouterr().out


def test_a_missing_run_fails(tmp_path, capsys):
    assert check.main(["--config", CONFIG, "--root", str(tmp_path)]) == 1
    assert "no such file (run the bench with signoff sim first)" in capsys.readouterr().out


def test_a_cells_file_without_the_ota_fails(tmp_path, capsys):
    root = stand_in_root(tmp_path, 17)
    cells = check.run_folder(CONFIG, "tt", root) / "cells.spice"
    cells.write_text(STAND_IN.split(".subckt cmfb_sc")[0].replace("ota_fc", "other") + ".subckt cmfb_sc"
                     + STAND_IN.split(".subckt cmfb_sc")[1])
    assert check.main(["--config", CONFIG, "--root", str(root)]) == 1
    assert "ngspice failed" in capsys.readouterr().out
