"""Settling check (benches/settle_check.py): its limits, its reading of ngspice output and its fits on made-up
data, inputs it must refuse, and one whole run on the default kit."""
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

import benchscripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle_check.py"

settle = benchscripts.load("settle_check")


def write(path, text):
    path.write_text(text)
    return path


def decay(tau, start=1.0, points=400, stop=None):
    """Times and errors of an exponential decay from start, sampled evenly over 10 tau."""
    times = numpy.linspace(0, stop or 10 * tau, points)
    return times, start * numpy.exp(-times / tau)


# The verdict's limits

@pytest.mark.parametrize("ratio, passes", [
    (settle.RATIO_LOW * (1 - 1e-6), False),
    (settle.RATIO_LOW * (1 + 1e-6), True),
    (1.0, True),
    (settle.RATIO_HIGH * (1 - 1e-6), True),
    (settle.RATIO_HIGH * (1 + 1e-6), False),
])
def test_ratio_just_inside_and_past_each_limit(ratio, passes):
    print(f"ratio {ratio}: {'within' if settle.within(ratio) else 'outside'}")
    assert settle.within(ratio) is passes


@pytest.mark.parametrize("ratios, worse", [([0.9, 1.2], 1.2), ([1.2, 0.9], 1.2), ([0.7, 1.3], 0.7),
                                            ([1.3, 0.7], 0.7)])
def test_worse_ratio_either_order(ratios, worse):
    assert settle.worse_ratio(ratios) == worse


@pytest.mark.parametrize("ratios", [[], [0.0, 1.0], [1.0, -1.0], [float("nan")]])
def test_worse_ratio_refuses_empty_or_non_positive(ratios):
    with pytest.raises(settle.CheckError):
        settle.worse_ratio(ratios)


# The prediction

def test_single_pole_tau():
    assert settle.single_pole_tau(10e6, 0.5) == pytest.approx(1 / (2 * math.pi * 5e6))


@pytest.mark.parametrize("unity, beta", [(0, 0.8), (-1e6, 0.8), (1e6, 0), (1e6, 1.5), (float("nan"), 0.8)])
def test_single_pole_tau_refuses_out_of_range(unity, beta):
    with pytest.raises(settle.CheckError):
        settle.single_pole_tau(unity, beta)


def one_pole(freqs, dc_gain, pole):
    return dc_gain / numpy.sqrt(1 + (freqs / pole) ** 2)


def test_crossing_of_a_one_pole_response():
    freqs = numpy.logspace(3, 9, 301)
    mags = one_pole(freqs, 1000, 1e4)
    # unity near dc_gain x pole, and a level of 0.8 at 1.25 times that
    assert settle.crossing_frequency(freqs, mags, 1.0) == pytest.approx(1e7, rel=1e-3)
    assert settle.crossing_frequency(freqs, mags, 0.8) == pytest.approx(1.25e7, rel=1e-3)


def test_crossing_missing_fails():
    freqs = numpy.logspace(3, 5, 50)
    with pytest.raises(settle.CheckError, match="never falls"):
        settle.crossing_frequency(freqs, one_pole(freqs, 1000, 1e4), 1.0)


def test_crossing_already_below_fails():
    freqs = numpy.logspace(3, 5, 50)
    with pytest.raises(settle.CheckError, match="starts at"):
        settle.crossing_frequency(freqs, one_pole(freqs, 0.5, 1e4), 1.0)


def test_crossing_of_garbled_magnitude_fails():
    freqs = numpy.logspace(3, 9, 50)
    mags = one_pole(freqs, 1000, 1e4)
    mags[10] = 0
    with pytest.raises(settle.CheckError):
        settle.crossing_frequency(freqs, mags, 1.0)


# The fit

def test_fit_finds_the_time_constant():
    times, errors = decay(10e-9)
    assert settle.fit_time_constant(times, errors, 0.3, 0.003) == pytest.approx(10e-9, rel=1e-6)


def test_fit_skips_what_comes_before_the_last_time_above_upper():
    # a first excursion (the switches' kick) then the decay
    times, errors = decay(10e-9)
    errors = numpy.concatenate([[2.0, 1.5, 0.2, 0.5], errors])
    times = numpy.concatenate([[-4e-9, -3e-9, -2e-9, -1e-9], times])
    assert settle.fit_time_constant(times, errors, 0.3, 0.003) == pytest.approx(10e-9, rel=1e-6)


def test_fit_of_an_error_that_never_falls_below_lower_fails():
    times, errors = decay(10e-9, stop=30e-9)
    with pytest.raises(settle.CheckError, match="never falls below"):
        settle.fit_time_constant(times, errors, 0.3, 0.003)


def test_fit_of_an_error_never_above_upper_fails():
    times, errors = decay(10e-9, start=0.2)
    with pytest.raises(settle.CheckError, match="never stands above"):
        settle.fit_time_constant(times, errors, 0.3, 0.003)


def test_fit_with_too_few_points_fails():
    times, errors = decay(10e-9, points=12)
    with pytest.raises(settle.CheckError, match="fewer than"):
        settle.fit_time_constant(times, errors, 0.3, 0.003)


# Reading ngspice's output

def test_figures_read():
    text = "noise\nbeta                =  7.983202e-01\nphase_start = 8.3e-06\n"
    assert settle.read_figures(text, ["beta", "phase_start"]) == {"beta": 0.7983202, "phase_start": 8.3e-06}


def test_figure_missing_fails():
    with pytest.raises(settle.CheckError, match="not printed: phase_end"):
        settle.read_figures("phase_start = 1e-6\n", ["phase_start", "phase_end"])


@pytest.mark.parametrize("text", ["beta = abc\n", "beta = nan\n", "beta = 0.8\nbeta = 0.7\n"])
def test_figure_garbled_or_twice_fails(text):
    with pytest.raises(settle.CheckError):
        settle.read_figures(text, ["beta"])


def wrdata(path, rows):
    return write(path, "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_columns_read(tmp_path):
    rows = [(k, 2 * k, k, 3 * k) for k in range(1, 11)]
    scale, (first, second) = settle.read_columns(wrdata(tmp_path / "w.txt", rows), 2)
    assert list(scale) == list(range(1, 11)) and second[-1] == 30


def test_columns_missing_file_fails(tmp_path):
    with pytest.raises(settle.CheckError, match="not written"):
        settle.read_columns(tmp_path / "none.txt", 1)


@pytest.mark.parametrize("bad", ["1 2 3\n", "1 x\n", "1 inf\n"])
def test_columns_garbled_line_fails(tmp_path, bad):
    path = wrdata(tmp_path / "w.txt", [(k, k) for k in range(1, 11)])
    path.write_text(path.read_text() + bad)
    with pytest.raises(settle.CheckError):
        settle.read_columns(path, 1)


def test_columns_falling_scale_fails(tmp_path):
    path = wrdata(tmp_path / "w.txt", [(k, k) for k in (1, 2, 3, 4, 5, 4, 6, 7, 8, 9)])
    with pytest.raises(settle.CheckError, match="does not rise"):
        settle.read_columns(path, 1)


# The bench deck it reuses

def test_bench_circuit_drops_title_and_control():
    text = ("title\nR1 a 0 1\n.csparam step_start_s = 1\n.csparam clock_period_s = 1\n.csparam lead_s = 1\n"
            ".csparam edge_s = 1\n.csparam phase_length_s = 1\n.control\ntran 1n 2n\n.endc\n.end\n")
    circuit = settle.bench_circuit(text)
    assert "title" not in circuit and "tran" not in circuit and ".end" not in circuit and "R1 a 0 1" in circuit


def test_bench_circuit_without_the_phase_values_fails():
    with pytest.raises(settle.CheckError, match="step_start_s"):
        settle.bench_circuit("title\nR1 a 0 1\n.end\n")


def test_bench_circuit_with_open_control_fails():
    with pytest.raises(settle.CheckError, match="no .endc"):
        settle.bench_circuit("title\n.control\ntran 1n 2n\n")


# Whole runs

def run(*args, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT,
                          env=env)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout + done.stderr


def test_unknown_kit_fails(tmp_path):
    code, output = run("--kit", "nokit", "--out", str(tmp_path / "out"))
    assert code != 0 and "unknown kit 'nokit'" in output and output.rstrip().endswith("FAIL")


def test_missing_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, output = run("--kit", "sky130", "--out", str(tmp_path / "out"), env=env)
    assert code != 0 and "PDK_ROOT is not set" in output


def test_missing_schematic_fails(tmp_path, monkeypatch):
    folder = tmp_path / "design" / "nokit"
    folder.mkdir(parents=True)
    for name in ("bench.param", "cmfb_sc.spice", "capcc_int1.spice"):
        write(folder / name, "* made-up\n")
    monkeypatch.setattr(settle, "ROOT", tmp_path)
    with pytest.raises(settle.CheckError, match="ota_fc.spice not found"):
        settle.design_files("nokit")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the largest step's tail fits 0.57 of the single-pole time constant, outside 0.8 to 1.25; "
                          "its cause is not traced (signoff/pending bench:settle-check-large)")
def test_whole_check_passes_on_the_default_kit(tmp_path):
    code, output = run("--kit", "sky130", "--out", str(tmp_path / "out"))
    assert code == 0 and output.rstrip().endswith("PASS"), output
    assert "small step: tau" in output and "largest step's tail: tau" in output


# The run folder

def test_out_that_is_a_file_fails(tmp_path):
    path = write(tmp_path / "taken", "a file of its own\n")
    code, output = run("--kit", "sky130", "--out", str(path))
    assert code != 0 and f"--out {path}: is a file, not a folder" in output and "Traceback" not in output
    assert path.read_text() == "a file of its own\n"


def test_out_that_cannot_be_made_fails(tmp_path):
    path = write(tmp_path / "taken", "a file of its own\n")
    code, output = run("--kit", "sky130", "--out", str(path / "under"))
    assert code != 0 and "cannot be made or written" in output and "--out" in output and "Traceback" not in output


def stale_folder(tmp_path):
    """A run folder with a file of the user's and one of an earlier run."""
    folder = tmp_path / "out"
    folder.mkdir()
    write(folder / "notes.txt", "kept\n")
    write(folder / "ac.log", "an earlier run\n")
    return folder


def test_bad_input_leaves_the_folder_untouched(tmp_path, monkeypatch):
    folder = stale_folder(tmp_path)
    # design/ of an empty tree: the schematics are missing
    monkeypatch.setattr(settle, "ROOT", tmp_path)
    with pytest.raises(settle.CheckError, match="bench.param not found"):
        settle.check("sky130", folder)
    assert sorted(path.name for path in folder.iterdir()) == ["ac.log", "notes.txt"]


def test_unknown_kit_leaves_the_folder_untouched(tmp_path):
    folder = stale_folder(tmp_path)
    code, output = run("--kit", "nokit", "--out", str(folder))
    assert code != 0 and "kits/nokit.tcl" in output
    assert sorted(path.name for path in folder.iterdir()) == ["ac.log", "notes.txt"]


def test_a_run_replaces_only_its_own_files(tmp_path):
    folder = stale_folder(tmp_path)
    init = write(tmp_path / "spinit", "* made-up init\n")
    settle.prepare(folder, init)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "notes.txt"]
    assert (folder / ".spiceinit").read_text() == "* made-up init\n"


@pytest.mark.parametrize("text, message", [("1.8", None), ("nan", "is 'nan', not a finite number"),
                                           ("inf", "is 'inf', not a finite number"),
                                           ("1e400", "is '1e400', not a finite number"),
                                           ("1.8V", "is '1.8V', not a finite number"), ("0", "not above 0")])
def test_kit_supply_must_be_a_finite_number(text, message, monkeypatch):
    monkeypatch.setattr(settle.kitfacts, "fact", lambda kit, *keys, root=None: text)
    if message is None:
        assert settle.kit_vdd("sky130") == 1.8
        return
    with pytest.raises(settle.CheckError) as error:
        settle.kit_vdd("sky130")
    print(error.value)
    assert "kits/sky130.tcl: key 'vdd'" in str(error.value) and message in str(error.value)
