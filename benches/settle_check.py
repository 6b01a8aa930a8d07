#!/usr/bin/env python3
"""Settling check: the first integrator's settling against the single-pole prediction from its loop gain.

A second simulation for the ota_settle bench, at the typical corner on the schematics. It runs three decks of
its own in the output folder:

- ac.sp: the integrating phase held still (P2 closed, the real cmfb_sc in it), the loop broken by current
  injection at the OTA's outputs, which is exact where the OTA's output impedance is far above its load's
  (from about 100 kHz up). It gives the loop gain T(f); a copy with its outputs driven gives the feedback
  factor beta with the OTA's input in. f_u is where |T| = beta, the OTA's own unity-gain frequency.
- step.sp: the same connection, a 20 mV differential step on the Cs1 bottoms, small enough that the pair
  stays linear. Its error decays with the closed loop's dominant time constant.
- settle.sp: the ota_settle bench's own circuit (benches/ota_settle.sp without its control block), the
  largest step; the tail after slewing is fitted.

The single-pole prediction is tau = 1/(2 pi f_u beta). Each fitted time constant over it must lie within
RATIO_LOW and RATIO_HIGH: with the phase margin above about 70 degrees the dominant closed-loop pole lies
within 20 % of f_u beta, and a wrong load, a missing array or a factor of 2 in the OTA's current falls outside.

Usage: python3 benches/settle_check.py --kit KIT [--out FOLDER]

Every input is read before the run folder is touched; in the folder the check replaces only its own files.
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Take the shared readers from the model package
sys.path.insert(0, str(ROOT))
from model import kit as kitfacts  # noqa: E402
from model import ngspice_files  # noqa: E402

SETTLE_DECK = ROOT / "benches" / "ota_settle.sp"
CELLS = ("ota_fc", "cmfb_sc", "capcc_int1", "switch_top", "tgate_sw")

# Files the check writes in its run folder; it removes only these before a run
OUTPUTS = (".spiceinit", "ac.sp", "ac.log", "loop.txt", "step.sp", "step.log", "step.txt", "settle.sp",
           "settle.log", "settle.txt")

# Judge the fitted time constant over the prediction
RATIO_LOW = 0.8
RATIO_HIGH = 1.25

# Run the typical corner
TEMPERATURE = 27

# Step the bottoms by 20 mV, differential
SMALL_STEP_V = 0.02
SMALL_STEP_AT = 10e-9
SMALL_STOP = 600e-9

# Fit the small step between 30 % and 0.3 % of its change
SMALL_WINDOW = (0.3, 0.003)

# Fit the large step's tail between 3 % and 0.3 % of its change
# above 3 % the output still slews
LARGE_WINDOW = (0.03, 0.003)

# Need this many points in a fit
FIT_POINTS = 8

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class CheckError(Exception):
    """An input or result the check cannot use; the check then fails."""


def say(text):
    print(f"settle-check: {text}", flush=True)


# ---- kit and design files -------------------------------------------------------------------------

def kit_fact(kit, key):
    """One kit fact as text (model/ngspice_files.py), its failure this check's."""
    try:
        return ngspice_files.kit_fact(kit, key)
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error


def model_lines(kit, pdk_root):
    """The .lib lines of the kit's typical models, each library checked to exist."""
    lines = []
    for entry in kit_fact(kit, "spice_typical").splitlines():
        words = entry.split()
        if len(words) != 2:
            raise CheckError(f"{kitfacts.kit_file(kit)}: key 'spice_typical' entry {entry!r} is not 'library section'")
        library = pdk_root / words[0]
        if not library.is_file():
            raise CheckError(f"{kitfacts.kit_file(kit)}: key 'spice_typical' names {library}, which is missing")
        lines.append(f'.lib "{library}" {words[1]}')
    if not lines:
        raise CheckError(f"{kitfacts.kit_file(kit)}: key 'spice_typical' names no library")
    return lines


def kit_vdd(kit):
    """The kit's supply, a finite number above 0 (model/kit.py)."""
    try:
        return kitfacts.number(kit, "vdd", above=0)
    except kitfacts.KitError as error:
        raise CheckError(str(error)) from error


def design_files(kit):
    """The kit's bench values and the three cells' schematics, each checked to exist."""
    folder = ROOT / "design" / kit
    files = [folder / "bench.param"] + [folder / f"{cell}.spice" for cell in CELLS]
    for path in files:
        if not path.is_file():
            raise CheckError(f"{path.relative_to(ROOT)} not found")
    return files


def header(title, kit, pdk_root):
    """A deck's first lines: title, models, corner, bench values and cells."""
    lines = [title] + model_lines(kit, pdk_root)
    lines += [f".temp {TEMPERATURE}", f".param vdd = {kit_vdd(kit)}"]
    lines += [f'.include "{path}"' for path in design_files(kit)]
    return "\n".join(lines) + "\n"


# ---- decks --------------------------------------------------------------------------------------------

# The integrating phase held still: the OTA, its CMFB in phase 2, the array, the loads. VCMFB follows a
# behavioural DC loop through 1 Gohm, which only sets its operating point; the CMFB's capacitors carry it
# at every frequency the check reads.
HELD_PHASE = """
Vsup vdd 0 {vdd}
Ibias vdd ibias {ota_bias_current}
Vcm vcm 0 {ota_output_common_mode}
Vtop top_cm 0 {ota_input_common_mode}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Xota sum_n sum_p ota_p ota_n vcmfb ibias vdd 0 ota_fc
Xcmfb outp outn vcmfb vcm ibias p1 p1b p2 p2b vdd 0 cmfb_sc
Xarray sum_p bot_p sum_p outp sum_n bot_n sum_n outn 0 capcc_int1
Cloadp outp 0 {ota_load_ff * 1e-15}
Cloadn outn 0 {ota_load_ff * 1e-15}
Rsump sum_p top_cm 1e12
Rsumn sum_n top_cm 1e12
Bcm cm_drive 0 V = v(ibias) + 0.4 * tanh(100 * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / 0.4)
Rcm cm_drive vcmfb 1e9
"""


def ac_deck(head):
    """Loop gain by current injection at the outputs, and beta from a copy with driven outputs."""
    return head + HELD_PHASE + """
* Break the loop at the outputs
Vprobep ota_p outp 0
Vproben ota_n outn 0
Iinjp 0 outp 0 ac 0.5
Iinjn 0 outn 0 ac -0.5
Vbotp bot_p 0 {ota_output_common_mode}
Vbotn bot_n 0 {ota_output_common_mode}

* Drive a copy's outputs for beta
Xota2 sum2_n sum2_p out2p out2n vcmfb2 ibias2 vdd 0 ota_fc
Ibias2 vdd ibias2 {ota_bias_current}
Xarray2 sum2_p bot2 sum2_p out2p sum2_n bot2 sum2_n out2n 0 capcc_int1
Vbot2 bot2 0 {ota_output_common_mode}
Vout2p out2p 0 {ota_output_common_mode} ac 0.5
Vout2n out2n 0 {ota_output_common_mode} ac -0.5
Rsum2p sum2_p top_cm 1e12
Rsum2n sum2_n top_cm 1e12
Bcm2 vcmfb2 0 V = v(ibias2)

.control
set num_threads=1
ac dec 50 100k 1g
let returned = i(vprobep) - i(vproben)
let loop_gain = -returned / (returned + 1)
let loop_mag = mag(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi
let beta_all = real((v(sum2_p) - v(sum2_n)) / (v(out2p) - v(out2n)))
let beta = beta_all[0]
print beta
wrdata loop.txt loop_mag loop_phase_deg
.endc
.end
"""


def step_deck(head):
    """A small differential step on the Cs1 bottoms in the held integrating phase."""
    return head + HELD_PHASE + f"""
Voutp ota_p outp 0
Voutn ota_n outn 0
Vbotp bot_p 0 PWL(0 {{ota_output_common_mode}} {SMALL_STEP_AT} {{ota_output_common_mode}}
+ {SMALL_STEP_AT + 0.1e-9} {{ota_output_common_mode + {SMALL_STEP_V / 2}}})
Vbotn bot_n 0 PWL(0 {{ota_output_common_mode}} {SMALL_STEP_AT} {{ota_output_common_mode}}
+ {SMALL_STEP_AT + 0.1e-9} {{ota_output_common_mode - {SMALL_STEP_V / 2}}})

.control
set num_threads=1
tran 0.05n {SMALL_STOP} 0 0.2n
let vod = v(outp) - v(outn)
wrdata step.txt vod
.endc
.end
"""


def settle_deck(head, bench_text):
    """The ota_settle bench's circuit with a control block that writes its first step."""
    body = bench_circuit(bench_text)
    return head + body + """
.control
set num_threads=1
let stop_time = step_start_s + clock_period_s
tran 0.2n $&stop_time 0 0.5n
let vod = v(outp) - v(outn)
let phase_start = step_start_s + clock_period_s / 2 + lead_s
let phase_end = step_start_s + clock_period_s / 2 + phase_length_s - edge_s
print phase_start phase_end
wrdata settle.txt vod
.endc
.end
"""


def bench_circuit(text):
    """A deck's circuit: its lines after the title, without its control block and .end."""
    lines = text.splitlines()[1:]
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            kept.append(line)
    if inside:
        raise CheckError("the bench deck's .control block has no .endc")
    circuit = "\n".join(kept)
    for name in ("step_start_s", "clock_period_s", "lead_s", "edge_s", "phase_length_s"):
        if name not in circuit:
            raise CheckError(f"the bench deck does not set {name}")
    return circuit + "\n"


# ---- running and reading ngspice ----------------------------------------------------------------

def run_ngspice(folder, name, text):
    """Write a deck, run it in batch mode and return its output (model/ngspice_files.py); a failed run
    raises."""
    say(f"running {(folder / name).relative_to(ROOT) if (folder / name).is_relative_to(ROOT) else folder / name}")
    try:
        return ngspice_files.run_deck(folder, name, text)
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error


def read_figures(text, names):
    """name -> value of each 'name = value' line that an ngspice run printed; each name once, a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise CheckError(f"{match.group(1)}: {match.group(2)!r} is not a number") from error
        if not math.isfinite(value):
            raise CheckError(f"{match.group(1)}: {value} is not finite")
        if match.group(1) in found and found[match.group(1)] != value:
            raise CheckError(f"{match.group(1)}: printed twice, {found[match.group(1)]} and {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, vectors):
    """The scale and each vector of an ngspice wrdata file (model/ngspice_files.py), its failure this
    check's."""
    try:
        return ngspice_files.read_wrdata(path, vectors, FIT_POINTS)
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error


# ---- the calculation ---------------------------------------------------------------------------------

def crossing_frequency(freqs, mags, level):
    """The first frequency at which a magnitude falls through level, interpolated on log axes."""
    freqs, mags = numpy.asarray(freqs, float), numpy.asarray(mags, float)
    if level <= 0 or numpy.any(mags <= 0) or numpy.any(freqs <= 0):
        raise CheckError("a magnitude, frequency or level is not positive")
    if mags[0] <= level:
        raise CheckError(f"the magnitude starts at {mags[0]:.4g}, not above {level:.4g}")
    below = numpy.nonzero(mags <= level)[0]
    if below.size == 0:
        raise CheckError(f"the magnitude never falls to {level:.4g}")
    k = below[0]
    f1, f2 = math.log(freqs[k - 1]), math.log(freqs[k])
    m1, m2 = math.log(mags[k - 1]), math.log(mags[k])
    return math.exp(f1 + (math.log(level) - m1) * (f2 - f1) / (m2 - m1))


def value_at(freqs, values, frequency):
    """A vector's value at a frequency, interpolated on a log frequency axis."""
    return float(numpy.interp(math.log(frequency), numpy.log(freqs), values))


def single_pole_tau(unity_frequency, beta):
    """Closed-loop time constant of a one-pole OTA with feedback factor beta."""
    if not unity_frequency > 0 or not 0 < beta <= 1:
        raise CheckError(f"f_u {unity_frequency} or beta {beta} out of range")
    return 1 / (2 * math.pi * unity_frequency * beta)


def fit_time_constant(times, errors, upper, lower):
    """Time constant of an error's exponential decay, from its points between upper and lower after the
    last time it stood above upper; the error must fall below lower."""
    times, errors = numpy.asarray(times, float), numpy.abs(numpy.asarray(errors, float))
    above = numpy.nonzero(errors > upper)[0]
    if above.size == 0:
        raise CheckError(f"the error never stands above {upper}")
    start = above[-1] + 1
    ends = numpy.nonzero(errors[start:] < lower)[0]
    if ends.size == 0:
        raise CheckError(f"the error never falls below {lower}")
    window = slice(start, start + ends[0])
    points = errors[window].size
    if points < FIT_POINTS:
        raise CheckError(f"{points} points between {upper} and {lower}, fewer than {FIT_POINTS}")
    slope = numpy.polyfit(times[window], numpy.log(errors[window]), 1)[0]
    if not slope < 0:
        raise CheckError("the error does not decay")
    return -1 / slope


def worse_ratio(ratios):
    """The ratio furthest from 1 on a log scale."""
    if not ratios:
        raise CheckError("no ratio to judge")
    if any(not ratio > 0 for ratio in ratios):
        raise CheckError(f"a ratio is not positive: {ratios}")
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def within(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


# ---- the check ---------------------------------------------------------------------------------------

def loop_figures(folder, output):
    """f_T, f_u, beta and the phase margin from the ac run."""
    beta = read_figures(output, ["beta"])["beta"]
    freqs, (mags, phases) = read_columns(folder / "loop.txt", 2)
    crossing = crossing_frequency(freqs, mags, 1.0)
    unity = crossing_frequency(freqs, mags, beta)
    margin = 180 + value_at(freqs, phases, crossing)
    return {"beta": beta, "f_t": crossing, "f_u": unity, "phase_margin": margin}


def small_step_tau(folder):
    times, (vod,) = read_columns(folder / "step.txt", 1)
    before = vod[numpy.searchsorted(times, SMALL_STEP_AT) - 1]
    final = vod[-1]
    if abs(final - before) < 1e-6:
        raise CheckError("the small step did not move the output")
    after = times > SMALL_STEP_AT
    errors = (final - vod[after]) / (final - before)
    return fit_time_constant(times[after], errors, *SMALL_WINDOW)


def large_step_tau(folder, output):
    marks = read_figures(output, ["phase_start", "phase_end"])
    times, (vod,) = read_columns(folder / "settle.txt", 1)
    inside = (times >= marks["phase_start"]) & (times <= marks["phase_end"])
    if numpy.count_nonzero(inside) < FIT_POINTS:
        raise CheckError("the integrating phase holds too few points")
    times, vod = times[inside], vod[inside]
    change = vod[-1] - vod[0]
    if abs(change) < 1e-3:
        raise CheckError("the large step did not move the output")
    errors = (vod[-1] - vod) / change
    return fit_time_constant(times, errors, *LARGE_WINDOW)


def out_folder(text):
    """The run folder that --out names, resolved; a path that is a file fails."""
    folder = pathlib.Path(text).resolve()
    if folder.exists() and not folder.is_dir():
        raise CheckError(f"--out {text}: is a file, not a folder")
    return folder


def prepare(folder, init):
    """Make the run folder, remove this check's files from an earlier run and copy the kit's init file."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name in OUTPUTS:
            (folder / name).unlink(missing_ok=True)
        shutil.copyfile(init, folder / ".spiceinit")
    except OSError as error:
        raise CheckError(f"run folder {folder}: cannot be made or written ({error.strerror or error}); "
                         "name another with --out") from error


def check(kit, folder):
    """Check every input, then run the three decks and compare; True when every time constant agrees
    with the prediction."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    pdk_root = pathlib.Path(pdk_root)
    init = pdk_root / kit_fact(kit, "spice_init")
    if not init.is_file():
        raise CheckError(f"{kitfacts.kit_file(kit)}: key 'spice_init' names {init}, which is missing")
    if not SETTLE_DECK.is_file():
        raise CheckError(f"{SETTLE_DECK.relative_to(ROOT)} not found")

    # Compose every deck before the run folder is touched
    decks = {"ac.sp": ac_deck(header("settle_check ac", kit, pdk_root)),
             "step.sp": step_deck(header("settle_check step", kit, pdk_root)),
             "settle.sp": settle_deck(header("settle_check settle", kit, pdk_root), SETTLE_DECK.read_text())}

    # Prepare the run folder
    prepare(folder, init)
    os.environ.setdefault("PDK", pathlib.Path(kit_fact(kit, "spice_init")).parts[0])

    # Run the loop gain and beta
    say(f"kit {kit}, typical models, {TEMPERATURE} C, schematics of {', '.join(CELLS)}")
    loop = loop_figures(folder, run_ngspice(folder, "ac.sp", decks["ac.sp"]))
    tau_pred = single_pole_tau(loop["f_u"], loop["beta"])
    say(f"beta = {loop['beta']:.4f}, f_u = {loop['f_u'] / 1e6:.3f} MHz, f_u beta = "
        f"{loop['f_u'] * loop['beta'] / 1e6:.3f} MHz, |T| = 1 at {loop['f_t'] / 1e6:.3f} MHz, "
        f"phase margin {loop['phase_margin']:.1f} deg")
    say(f"single-pole prediction: tau = 1/(2 pi f_u beta) = {tau_pred * 1e9:.2f} ns")

    # Run the small step and the bench's large step
    run_ngspice(folder, "step.sp", decks["step.sp"])
    tau_small = small_step_tau(folder)
    output = run_ngspice(folder, "settle.sp", decks["settle.sp"])
    tau_large = large_step_tau(folder, output)

    # Compare
    ratios = {"small step": tau_small / tau_pred, "largest step's tail": tau_large / tau_pred}
    for name, tau in (("small step", tau_small), ("largest step's tail", tau_large)):
        ratio = ratios[name]
        say(f"{name}: tau = {tau * 1e9:.2f} ns, {ratio:.3f} of the prediction "
            f"({'within' if within(ratio) else 'outside'} {RATIO_LOW} to {RATIO_HIGH})")
    worst = worse_ratio(list(ratios.values()))
    say(f"worse ratio {worst:.3f}")
    return within(worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", help="run folder (default build/settle_check/KIT)")
    args = parser.parse_args(argv)
    try:
        folder = out_folder(args.out) if args.out else ROOT / "build" / "settle_check" / args.kit
        passed = check(args.kit, folder)
    except CheckError as error:
        say(f"error: {error}")
        say("FAIL")
        return 1
    say("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
