"""Shared ngspice readers (model/ngspice_files.py) and the OTA plots' deck edit (doc/ota_plots.py)."""
import pathlib

import pytest

import benchscripts

from model import ngspice_files as nf

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_plots():
    return benchscripts.load("ota_plots", ROOT / "doc")


def wrdata(path, rows):
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    return path


def test_numbers_with_suffixes():
    assert nf.spice_number("2meg") == 2e6 and nf.spice_number("1.5m") == pytest.approx(1.5e-3)
    assert nf.spice_number("5x") is None and nf.spice_number("") is None


@pytest.mark.parametrize("text, value", [
    ("1.7e308", 1.7e308), ("-1.7e308", -1.7e308), ("2.3e-308", 2.3e-308), ("1e293meg", 1e299),
    ("0", 0.0), ("0.0e-400", 0.0), ("-0f", 0.0),
])
def test_numbers_just_inside_a_double(text, value):
    assert nf.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    "1e400", "-1e400", "1.8e308", "1e303meg", "1e-400", "-1e-400", "2.2e-308", "1e-300f",
    "nan", "NaN", "inf", "-inf", "infinity", "1_000",
])
def test_numbers_past_a_double_or_not_numbers_are_refused(text):
    print(f"{text!r}: {nf.spice_number(text)}")
    assert nf.spice_number(text) is None


def test_reads_two_vectors(tmp_path):
    rows = [(k, 10.0 * k, k, -k) for k in range(1, 6)]
    scale, (first, second) = nf.read_wrdata(wrdata(tmp_path / "w.txt", rows), 2, 5)
    assert list(scale) == [1, 2, 3, 4, 5] and first[2] == 30.0 and second[4] == -5.0


def test_one_row_short_fails(tmp_path):
    rows = [(k, 1.0) for k in range(1, 5)]
    with pytest.raises(nf.SpiceFileError, match="4 rows, too few"):
        nf.read_wrdata(wrdata(tmp_path / "w.txt", rows), 1, 5)


@pytest.mark.parametrize("text, message", [
    ("1 2\n2 x\n", "line 2 is not numbers"),
    ("1 2 3\n", "has 3 columns, not 2"),
    ("1 2\n1 3\n", "does not rise"),
    ("1 2\n2 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(nf.SpiceFileError, match=message):
        nf.read_wrdata(path, 1, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(nf.SpiceFileError, match="not written"):
        nf.read_wrdata(tmp_path / "none.txt", 1, 1)


def test_kit_fact_reads_and_refuses():
    assert nf.kit_fact("sky130", "vdd") == "1.8"
    with pytest.raises(nf.SpiceFileError, match="kits/nokit.tcl: unknown kit 'nokit'"):
        nf.kit_fact("nokit", "vdd")
    with pytest.raises(nf.SpiceFileError, match="kits/sky130.tcl: kit 'sky130' has no key 'nokey'"):
        nf.kit_fact("sky130", "nokey")


def test_export_goes_before_the_one_endc():
    plots = load_plots()
    deck = plots.with_export("t\n.control\nop\n.endc\n.end\n", "wrdata a.txt v(x)\n")
    assert deck == "t\n.control\nop\nwrdata a.txt v(x)\n.endc\n.end\n"


@pytest.mark.parametrize("text", ["t\n.control\nop\n.end\n", "t\n.control\n.endc\n.control\n.endc\n.end\n"])
def test_deck_without_one_endc_fails(text):
    plots = load_plots()
    with pytest.raises(plots.PlotError, match="no single .endc"):
        plots.with_export(text, "wrdata a.txt v(x)\n")


def test_run_deck_returns_output_and_keeps_log(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = nf.run_deck(tmp_path, "divider.sp", deck)
    assert "v(b) = 5.000000e-01" in output and (tmp_path / "divider.log").read_text() == output


def test_run_deck_with_an_error_fails(tmp_path):
    deck = "broken\nV1 a 0 1\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(nf.SpiceFileError, match="broken.sp: ngspice failed"):
        nf.run_deck(tmp_path, "broken.sp", deck)


# The readers of a signoff sim run

def write_bench_run(folder, run_sp="* run\n.include cells.spice\n.control\n.endc\n", log="gain_db = 60.5\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(run_sp)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.log").write_text(log)
    return folder


def test_bench_run_gives_header_cells_and_figures(tmp_path):
    folder = write_bench_run(nf.signoff_run_folder("dsm2-nokit", "ota_op", "tt", tmp_path))
    assert folder == tmp_path / "build/signoff/dsm2-nokit.sim.ota_op/spec/ota_op/tt"
    header, cells, figures = nf.read_bench_run(folder)
    assert header == ["* run", ".include cells.spice"] and cells.name == "cells.spice"
    assert figures == {"gain_db": 60.5}


@pytest.mark.parametrize("run_sp, log, message", [
    ("* run\n", "gain_db = 60.5\n", "0 '.include cells.spice' lines"),
    ("* run\n.include cells.spice\n.include cells.spice\n", "gain_db = 60.5\n", "2 '.include cells.spice' lines"),
    ("* run\n.include cells.spice\n", "Error: garbled\ngain_db = high\n", "no 'name = number' line"),
])
def test_a_garbled_bench_run_fails(tmp_path, run_sp, log, message):
    folder = write_bench_run(tmp_path / "run", run_sp=run_sp, log=log)
    with pytest.raises(nf.SpiceFileError, match=message):
        nf.read_bench_run(folder)


def test_a_missing_run_file_fails(tmp_path):
    folder = write_bench_run(tmp_path / "run")
    (folder / "cells.spice").unlink()
    with pytest.raises(nf.SpiceFileError, match="cells.spice: no such file"):
        nf.read_bench_run(folder)


def test_needed_figures_present_and_finite():
    figures = {"a": 1.0, "b": float("inf")}
    assert nf.need_figures(figures, ["a"], "log") == {"a": 1.0}
    with pytest.raises(nf.SpiceFileError, match="log: no c"):
        nf.need_figures(figures, ["a", "c"], "log")
    with pytest.raises(nf.SpiceFileError, match="log: b not finite"):
        nf.need_figures(figures, ["b"], "log")
