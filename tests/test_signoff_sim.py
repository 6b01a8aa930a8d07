"""Bench runs for the second simulations (benches/signoff_sim.py): signoff's output judged line by line, and
whole runs with a made-up signoff command on PATH, alone and under make ota-checks and make ota-plots."""
import os
import pathlib
import shutil
import stat
import subprocess
import sys

import pytest

import benchscripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "signoff_sim.py"
sim = benchscripts.load("signoff_sim")

FOLDER = "build/signoff/dsm2-nokit.sim.ota_op"
FIGURES = "ota_op tt: idd_ua=27.734, sat_margin_mv=93.07"
CLOSING = f"Not a sign-off. Schematic of ota_fc; runs in {FOLDER}/spec"
MET = "row ota_current, met on the schematic: 27.73401 uA (at most 60) at tt"
MISSED = "row ota_input, missed: 70.94443 fF (at most 60) at tt"
NOT_MEASURED = "row ota_current, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: divide"


def judged(lines, code):
    return sim.judge("\n".join(lines) + "\n", code, "ota_op", "tt", FOLDER)


# signoff's output, judged

def test_a_clean_run_stands():
    assert judged([FIGURES, MET, CLOSING], 0) == "2 figures"


def test_a_missed_row_with_every_figure_stands():
    note = judged([FIGURES, MET, MISSED, CLOSING], 1)
    print(note)
    assert "ota_input missed" in note


@pytest.mark.parametrize("lines, code, message", [
    ([FIGURES, MET, CLOSING], 2, "exited 2"),
    ([FIGURES, MISSED, CLOSING], 3, "exited 3"),
    (["SIGNOFF ERROR: there is no corner xx"], 2, "exited 2"),
    (["ota_op tt: ngspice: Error: divide; see run.log", NOT_MEASURED, CLOSING], 1, "no figures line"),
    ([FIGURES, NOT_MEASURED, MISSED, CLOSING], 1, "neither met nor missed: ota_current (not measured)"),
    ([FIGURES, MET, CLOSING], 1, "no row missed"),
    ([FIGURES, MISSED, "Traceback (most recent call last):", CLOSING], 1, "a line not read"),
    ([MET, CLOSING], 0, "no figures line"),
    (["ota_op tt: idd_ua=27.7, sat_margin_mv=nan", MET, CLOSING], 0, "no figures line"),
    (["ota_op tt: idd_ua=27.7, sat_margin_mv=", MET, CLOSING], 0, "no figures line"),
    (["ota_op ss_hot: idd_ua=27.7", MET, CLOSING], 0, "no figures line"),
    ([FIGURES, MET], 0, "named run folders []"),
    ([FIGURES, MET, CLOSING.replace("nokit", "other")], 0, "not ["),
    ([], 0, "no figures line"),
])
def test_a_run_that_did_not_run_fails(lines, code, message):
    with pytest.raises(sim.RunError, match=message.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[")):
        judged(lines, code)


@pytest.mark.parametrize("line, expected", [
    ("ota_op tt: idd_ua=27.7, q=-3.1e-17..4.5e-17", {"idd_ua": 27.7, "q": (-3.1e-17, 4.5e-17)}),
    ("ota_op tt: idd_ua=27.7, pm_deg=70 and 8 more", {"idd_ua": 27.7, "pm_deg": 70.0}),
    ("ota_op tt: q=1..2, idd_ua=27.7 and 12 more", {"q": (1.0, 2.0), "idd_ua": 27.7}),
])
def test_ranges_and_a_cut_line_are_read(line, expected):
    assert sim.figures_line(line, "ota_op", "tt") == expected


@pytest.mark.parametrize("line", [
    "ota_op tt: q=1..nan", "ota_op tt: q=1..2..3", "ota_op tt: q=..2", "ota_op tt: q=1..",
    "ota_op tt: idd_ua=27.7 and 0 more", "ota_op tt: idd_ua=27.7 and more", "ota_op tt: q=1e400..2",
])
def test_a_garbled_range_or_cut_fails(line):
    assert sim.figures_line(line, "ota_op", "tt") is None


# Whole runs with a made-up signoff

STUB = """#!/bin/sh
# made-up signoff: signoff sim CONFIG BENCH --corner CORNER [--schematic]
config=$(basename "$2" .toml)
folder=build/signoff/$config.sim.$3
{body}
"""
WRITES_RUN = 'mkdir -p $folder/spec/$3/$5 && echo "made-up run" > $folder/spec/$3/$5/run.log'
PRINTS_FIGURES = ('echo "$3 $5: gain_db=60.5, pm_deg=70"\n'
                  'echo "row gain, missed: 60.5 dB (at least 70) at $5"\n'
                  'echo "Not a sign-off. Schematic of ota_fc; runs in $folder/spec"')
BEHAVIOURS = {
    "missed row": f"{WRITES_RUN}\n{PRINTS_FIGURES}\nexit 1",
    "error": 'echo "SIGNOFF ERROR: cannot read the configuration"\nexit 2',
    "crash": f'{WRITES_RUN}\necho "$3 $5: ngspice: Error: divide"\nexit 1',
    "no run log": f"{PRINTS_FIGURES}\nexit 0",
}


def stub_path(tmp_path, behaviour):
    """A PATH whose signoff is the made-up one, or which has none; the real signoff is never on it."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    if behaviour is not None:
        stub = folder / "signoff"
        stub.write_text(STUB.format(body=BEHAVIOURS[behaviour]))
        stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    path = str(folder) if behaviour is None else os.pathsep.join([str(folder), "/usr/bin", "/bin"])
    found = shutil.which("signoff", path=path)
    assert found is None if behaviour is None else found == str(folder / "signoff")
    return path


def project(tmp_path, kit="nokit"):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / f"dsm2-{kit}.toml").write_text("# made-up configuration\n")
    return root


def stale_run(root, bench, kit="nokit"):
    """An earlier run's deck, log and cells, which no later step may read; its deck's path."""
    folder = root / "build" / "signoff" / f"dsm2-{kit}.sim.{bench}" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    for name in ("run.sp", "run.log", "cells.spice"):
        (folder / name).write_text("* an earlier run\n")
    return folder / "run.sp"


def run_script(root, path, *benches):
    env = {**os.environ, "PATH": path}
    done = subprocess.run([sys.executable, str(SCRIPT), "signoff/dsm2-nokit.toml", "--corner", "tt",
                           "--schematic", "--root", str(root), *benches], capture_output=True, text=True, env=env)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout + done.stderr


def test_no_signoff_command_fails(tmp_path):
    code, output = run_script(project(tmp_path), stub_path(tmp_path, None), "ota_op")
    assert code == 1 and "no signoff command on PATH" in output and "FAIL" in output


def test_a_missing_configuration_fails(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / "dsm2-nokit.toml").unlink()
    code, output = run_script(root, stub_path(tmp_path, "missed row"), "ota_op")
    assert code == 1 and "signoff/dsm2-nokit.toml: no such configuration" in output


def test_exit_two_without_figures_fails(tmp_path):
    code, output = run_script(project(tmp_path), stub_path(tmp_path, "error"), "ota_op")
    assert code == 1 and "ota_op at tt: signoff sim exited 2" in output


def test_a_crash_fails(tmp_path):
    code, output = run_script(project(tmp_path), stub_path(tmp_path, "crash"), "ota_op")
    assert code == 1 and "exited 1 and printed no figures line" in output


def test_exit_one_with_every_figure_is_taken(tmp_path):
    root = project(tmp_path)
    code, output = run_script(root, stub_path(tmp_path, "missed row"), "ota_op", "ota_loop")
    assert code == 0 and "row gain missed, taken since the bench printed every figure" in output
    assert "PASS: ota_op, ota_loop ran at tt" in output
    assert (root / "build/signoff/dsm2-nokit.sim.ota_loop/spec/ota_loop/tt/run.log").read_text() == "made-up run\n"


def test_stale_logs_are_removed_before_the_run(tmp_path):
    root = project(tmp_path)
    stale = [stale_run(root, bench) for bench in ("ota_op", "ota_loop")]
    code, output = run_script(root, stub_path(tmp_path, "error"), "ota_op", "ota_loop")
    assert code == 1 and "removing the earlier run build/signoff/dsm2-nokit.sim.ota_loop" in output
    assert not any(deck.exists() for deck in stale), "an earlier run's files survived a failed run"


def test_figures_without_a_run_log_fail(tmp_path):
    root = project(tmp_path)
    stale_run(root, "ota_op")
    code, output = run_script(root, stub_path(tmp_path, "no run log"), "ota_op")
    assert code == 1 and "build/signoff/dsm2-nokit.sim.ota_op/spec/ota_op/tt/run.log not written" in output


# The make targets, in a copy of the files they use

def make_copy(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("kits", "checks", "model"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "benches/signoff_sim.py", "benches/ota_checks.py", "doc/ota_plots.py",
                 "signoff/dsm2-sky130.toml"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    return copy


def run_make(copy, path, target):
    """make TARGET KIT=sky130 in the copy, the venv and the layout taken as made."""
    env = {**os.environ, "PATH": path}
    done = subprocess.run([shutil.which("make"), "--no-print-directory", "-o", "venv", "-o", "layout", target,
                           "KIT=sky130", f"PYTHON={sys.executable}"], cwd=copy, capture_output=True, text=True,
                          env=env, timeout=300)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("target, reader", [("ota-checks", "ota_checks:"), ("ota-plots", "ota_plots:")])
@pytest.mark.parametrize("behaviour", [None, "error", "crash"])
def test_make_target_stops_when_signoff_does_not_run(tmp_path, target, reader, behaviour):
    copy = make_copy(tmp_path)
    stale = stale_run(copy, "ota_loop", kit="sky130")
    print(f"make {target} with signoff {behaviour or 'missing'}")
    code, output = run_make(copy, stub_path(tmp_path, behaviour), target)
    assert code != 0 and "signoff_sim: FAIL" in output
    assert reader not in output, "the checks ran after signoff failed"
    assert behaviour is None or not stale.exists(), "an earlier run's files survived"


@pytest.mark.parametrize("target, reader", [("ota-checks", "ota_checks:"), ("ota-plots", "ota_plots:")])
def test_make_target_goes_on_after_a_missed_row(tmp_path, target, reader):
    copy = make_copy(tmp_path)
    print(f"make {target} with signoff missing a row")
    code, output = run_make(copy, stub_path(tmp_path, "missed row"), target)
    assert "signoff_sim: PASS" in output and reader in output
    # the made-up runs hold no deck, so the checks themselves then fail
    assert code != 0 and f"{reader} FAIL" in output
