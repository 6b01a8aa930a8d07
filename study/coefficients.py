"""The coefficient study of one kit: peak-SNDR input, integrator scaling, unit counts, realised loop,
invariance and the model's fault predictions. study/report.py runs it for every kit
and writes design/KIT/coefficients.toml (generated; make study)."""
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from model import kit as kitfacts
from model import spectrum
from model.finite_gain import feedback_factor, integrator_gain, integrator_pole, ota_gain
from model.loop import UNSCALED, Coefficients, Integrator, Loop, simulate, sine
from model.noise import integrator_noise, min_sampling_units
from model.ratios import realise
from model.scaling import max_swings, scale, scale_loop, transfer_difference_db

# The sweep: coarse from -110 dBFS, 0.5 dB steps over the top 12 dB where the peak lies.
SWEEP_DBFS = np.concatenate([np.arange(-110.0, -12.0, 5.0), np.arange(-12.0, 0.01, 0.5)])
KTC_TARGET_DBFS = -88.0   # in-band kT/C of the first array, 10 dB under the 78 dB stretch row
NOISE_CORNER = {"temperature_c": 85.0, "vref_factor": 0.9}  # the array is sized at ss_hot
HD3_INPUT_DBFS = -6.0
SEED = 1
NOISE_RUNS = 4    # noise records per amplitude: the peak-SNDR input from one record moves with its noise (L1)
LOOP_GAINS = (10, 20, 30, 40, 50, 70, 100, 200, 500, 1000)  # trial loop gains T = A*beta, both integrators at once
GAIN_NEEDS = {"sndr_peak_db": 78.0, "dr_db": 82.0}  # the stretch row, and DR 10 dB over its 72 dB row
PEAK_ROUNDS = 4  # scalings until the scaled loop's peak-SNDR input lies inside the range it was scaled over


@dataclass
class Assumed:
    temperature_c: float
    leak: float
    gain: float
    sign: float
    offset: float
    curve: tuple
    limits_vref: float


class StudyInputError(Exception):
    """An input file the study cannot use; the message names the file and what is wrong."""


# Keys of integrators.toml and the type each must have
INTEGRATOR_KEYS = {"temperature_c": "number", "leak": "number", "gain": "number", "sign": "number",
                   "offset": "number", "curve": "list of numbers", "limits_vref": "number"}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)


def checked_value(path, d, key, kind):
    """One value of the file, or an error naming the file and the key."""
    if key not in d:
        raise StudyInputError(f"{path}: missing key '{key}' ({kind})")
    value = d[key]
    good = (isinstance(value, list) and all(is_number(v) for v in value)) if kind.startswith("list") \
        else is_number(value)
    if not good:
        raise StudyInputError(f"{path}: key '{key}' is {value!r}, not a {kind}")
    return tuple(value) if isinstance(value, list) else float(value)


def read_integrators(kit, root=None):
    """The kit's assumed integrator transfer from design/<kit>/integrators.toml, every key checked."""
    path = (root or kitfacts.ROOT) / "design" / kit / "integrators.toml"
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
    except FileNotFoundError:
        raise StudyInputError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyInputError(f"{path}: not readable as TOML: {error}") from None
    values = {key: checked_value(path, d, key, kind) for key, kind in INTEGRATOR_KEYS.items()}
    unknown = sorted(set(d) - set(INTEGRATOR_KEYS))
    if unknown:
        raise StudyInputError(f"{path}: unknown key(s) {', '.join(unknown)}")
    if values["limits_vref"] <= 0:
        raise StudyInputError(f"{path}: key 'limits_vref' is {values['limits_vref']:g}, not above 0")
    return Assumed(**values)


# Arrays whose units the study reads from design/<kit>/sizes.tcl: the first and the second integrator's
ARRAYS = ("capcc_int1", "capcc_int2")
UNIT_KEYS = ("w", "l")

# Print each array's unit w and l, one "array key value" line each, or "array key" alone when it is missing.
SIZES_READER = r"""
if {[catch {source $env(STUDY_SIZES)} message]} {
    puts stderr "does not load: $message"
    exit 1
}
if {![info exists sizes]} {
    puts stderr "defines no sizes dict"
    exit 1
}
foreach array $env(STUDY_ARRAYS) {
    foreach key $env(STUDY_KEYS) {
        if {[catch {dict get $sizes $array $key} value]} {
            puts "$array $key"
        } else {
            puts "$array $key [string map [list \n { }] $value]"
        }
    }
}
"""


def read_array_units(kit, root=None):
    """Each array's unit (w, l) in um from design/<kit>/sizes.tcl, read by tclsh, every key checked."""
    path = (root or kitfacts.ROOT) / "design" / kit / "sizes.tcl"
    if not path.is_file():
        raise StudyInputError(f"{path}: file not found")

    # Source the file in tclsh, as the layout does
    env = {**os.environ, "STUDY_SIZES": str(path), "STUDY_ARRAYS": " ".join(ARRAYS), "STUDY_KEYS": " ".join(UNIT_KEYS)}
    try:
        run = subprocess.run(["tclsh"], input=SIZES_READER, env=env, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise StudyInputError(f"{path}: not read: no tclsh on this machine") from None
    if run.returncode != 0:
        raise StudyInputError(f"{path}: {run.stderr.strip() or 'tclsh failed'}")

    # Check every value
    found = {}
    for line in run.stdout.splitlines():
        words = line.split(" ", 2)
        found[(words[0], words[1])] = words[2] if len(words) == 3 else None
    units = {}
    for array in ARRAYS:
        size = []
        for key in UNIT_KEYS:
            if (array, key) not in found or found[(array, key)] is None:
                raise StudyInputError(f"{path}: missing key '{array} {key}' (unit {key} in um)")
            text = found[(array, key)]
            value = kitfacts.plain_number(text)
            if value is None or value <= 0:
                raise StudyInputError(f"{path}: key '{array} {key}' is {text!r}, not a length in um above 0")
            size.append(value)
        units[array] = tuple(size)
    return units


def read_kit(kit, root=None):
    """VREF and the capacitor's densities from kits/<kit>.tcl, each a finite number; a bad one fails as a
    StudyInputError that names the kit file and the key."""
    try:
        return kitfacts.vref(kit, root or kitfacts.ROOT), kitfacts.cap_density(kit, root or kitfacts.ROOT)
    except kitfacts.KitError as error:
        raise StudyInputError(str(error)) from None


def read_inputs(kit, root=None):
    """Every input file of one kit's study, checked before any work: the kit's integrators, its arrays'
    units and VREF."""
    vref, _ = read_kit(kit, root)
    return read_integrators(kit, root), read_array_units(kit, root), vref


def integrator(a, noise_rms, limited=True):
    lim = (-a.limits_vref, a.limits_vref) if limited else (-np.inf, np.inf)
    return Integrator(gain=a.gain, leak=a.leak, sign=a.sign, offset=a.offset, curve=a.curve,
                      limits=lim, noise_rms=noise_rms)


def model_builder(a, units_f, counts, vref, noisy=True, second=None):
    """build(coef, limited=True) -> Loop with the kit's assumed integrators and the kT/C of the arrays.
    units_f holds each array's unit in farads; second, when given, is the second integrator's own model."""
    second = a if second is None else second

    def build(coef, limited=True):
        n1, n2 = integrator_noise(coef, *units_f, counts, vref, a.temperature_c) if noisy else (0.0, 0.0)
        return Loop(coef, integrator(a, n1, limited), integrator(second, n2, limited))
    return build


def row_ids(amplitudes, runs):
    """Noise-stream id of each row: run r, sweep point i -> r * 1000 + i, the same in every simulation."""
    return [r * 1000 + i for r in range(runs) for i in range(amplitudes)]


def sweep(loop, seed=SEED, runs=NOISE_RUNS):
    """SNDR (dB, the mean over `runs` noise records) at every sweep amplitude, each amplitude's largest
    swings over all runs, and the first run's records. One simulation holds every run as rows."""
    amps = np.tile(10 ** (SWEEP_DBFS / 20), runs)
    v, x1, x2 = simulate(loop, sine(amps), seed=seed, row_ids=row_ids(len(SWEEP_DBFS), runs))
    shape = (runs, len(SWEEP_DBFS))
    sndr = sndr_or_latched(v).reshape(shape).mean(axis=0)
    s1 = np.max(np.abs(x1), axis=1).reshape(shape).max(axis=0)
    s2 = np.max(np.abs(x2), axis=1).reshape(shape).max(axis=0)
    return sndr, s1, s2, v[:len(SWEEP_DBFS)]


def sndr_or_latched(v):
    """SNDR of each record; a latched loop (a constant bitstream) has no SNDR: -inf, a failing figure."""
    latched = np.all(v == v[:, :1], axis=1)
    out = np.full(len(v), -np.inf)
    if np.any(~latched):
        out[~latched] = spectrum.sndr_db(v[~latched])
    return out


def figures(loop, seed=SEED):
    """The loop's figures over the sweep: peak SNDR, DR, peak-SNDR input, model swing there, HD3."""
    sndr, s1, s2, v = sweep(loop, seed)
    peak, at = spectrum.peak_sndr(SWEEP_DBFS, sndr)
    p_in = spectrum.peak_input_dbfs(SWEEP_DBFS, sndr)
    upto = SWEEP_DBFS <= p_in
    hd3 = spectrum.hd3_dbc(v[int(np.argmin(np.abs(SWEEP_DBFS - HD3_INPUT_DBFS)))])
    return {"sndr_peak_db": peak, "peak_at_dbfs": at, "peak_input_dbfs": p_in,
            "dr_db": spectrum.dynamic_range_db(SWEEP_DBFS, sndr),
            "swing_model_vref": float(max(s1[upto].max(), s2[upto].max())),
            "swing1_vref": float(s1[upto].max()), "swing2_vref": float(s2[upto].max()),
            "hd3_dbc": float(hd3)}


def study(kit):
    a, units, vref = read_inputs(kit)

    # Take each array's unit from sizes.tcl: the first sets Cs1's count, the second the Cs2 and Cd2 noise
    units_ff = tuple(kitfacts.unit_cap_ff(kit, *units[array]) for array in ARRAYS)
    units_f = tuple(u * 1e-15 for u in units_ff)
    cs1_min = min_sampling_units(units_f[0], vref * NOISE_CORNER["vref_factor"], NOISE_CORNER["temperature_c"],
                                 KTC_TARGET_DBFS)
    # 1. The ideal unscaled loop gives the first sweep range that scaling looks at (its peak-SNDR input).
    p_in = figures(Loop(UNSCALED))["peak_input_dbfs"]
    from model.ratios import UnitCounts
    guess = UnitCounts(cs1_min, cs1_min * 5, 6, 3, 10)
    ranges = []
    for _ in range(PEAK_ROUNDS):
        # 2. Scale with limits and noise in the model, over the sweep up to the peak-SNDR input (B3).
        # The same noise records as the figures, so that f_i reads the swing statistic the figures report.
        m = int(np.sum(SWEEP_DBFS <= p_in))
        upto = np.tile(10 ** (SWEEP_DBFS[:m] / 20), NOISE_RUNS)
        scaled, f1, f2, log = scale_loop(model_builder(a, units_f, guess, vref), UNSCALED, upto, seed=SEED,
                                         row_ids=row_ids(m, NOISE_RUNS))
        # 3. Unit counts and the realised set; every later figure uses the realised set.
        counts, ntf_err = realise(scaled, f2, cs1_min)
        realised = counts.coefficients()
        build = model_builder(a, units_f, counts, vref)
        final = figures(build(realised))
        ranges.append(p_in)
        guess = counts
        # Scaled over a range that reaches the loop's own peak-SNDR input: its swing there is in target.
        if final["peak_input_dbfs"] <= p_in:
            break
        p_in = final["peak_input_dbfs"]
    else:
        raise ValueError(f"study {kit}: the peak-SNDR input did not settle: {ranges}")
    # 4. Invariance: linear model with k = f2, and bitstreams without clipping or noise.
    grid = np.linspace(1e-5, 0.5, 4001)
    d_ntf, d_stf = transfer_difference_db(UNSCALED, 1.0, scaled, f2, grid)
    amps = sine(upto)
    same = bool(np.array_equal(simulate(Loop(UNSCALED), amps)[0],
                               simulate(Loop(scaled, Integrator(), Integrator()), amps)[0]))
    # 5. The model's predictions for the planted faults of the modulator.
    doubled = Coefficients(realised.a1 * 2, realised.b1 * 2, realised.c1, realised.a2)
    flipped = model_builder(Assumed(**{**a.__dict__, "sign": -a.sign}), units_f, counts, vref)
    faults = {"int1_array_doubled": fault_figures(build(doubled)),
              "int1_sign_flipped": fault_figures(flipped(realised))}
    # 6. The loop gain T = A*beta that both integrators need, and the OTA gain at each ideal beta
    gains = loop_gain_table(a, units_f, counts, vref, realised)
    loop_gain_min = loop_gain_requirement(gains)
    betas = ideal_betas(counts)
    ota = {"loop_gain_min": loop_gain_min, "beta_int1_ideal": betas[0], "beta_int2_ideal": betas[1],
           "a_int1_at_ideal_beta": ota_gain(loop_gain_min, betas[0]),
           "a_int2_at_ideal_beta": ota_gain(loop_gain_min, betas[1])}
    return {"kit": kit, "vref": vref, "gains": gains, "ota": ota, "units_um": units,
            "unit1_ff": units_ff[0], "unit2_ff": units_ff[1], "cs1_min": cs1_min,
            "assumed": a, "scaling_ranges_dbfs": ranges, "f1": f1, "f2": f2, "log": log, "scaled": scaled,
            "counts": counts, "realised": realised, "ntf_error_db": ntf_err, "final": final,
            "d_ntf_db": d_ntf, "d_stf_db": d_stf, "bitstreams_equal": same, "faults": faults}


def integrator_inputs(counts):
    """(Cin, Ci) of each integrator in units: Cs1 into the first, Cs2 and Cd2 into the second."""
    return (counts.cs1, counts.ci1), (counts.cs2 + counts.cd2, counts.ci2)


def ideal_betas(counts):
    """Each integrator's feedback factor Ci/(Ci + Cin) from the counts, with no parasitic."""
    return tuple(feedback_factor(c_in, c_int) for c_in, c_int in integrator_inputs(counts))


def with_loop_gain(a, c_in, c_int, loop_gain):
    """The assumed integrator with its leak and gain replaced by those of loop gain T."""
    return Assumed(**{**a.__dict__, "leak": integrator_pole(c_in, c_int, loop_gain),
                      "gain": integrator_gain(loop_gain)})


def loop_gain_table(a, units_f, counts, vref, coef):
    """The realised loop's figures with each trial loop gain T on both integrators, each with its own
    Cin/Ci; limits, curve, offset and noise stay as assumed."""
    (cin1, ci1), (cin2, ci2) = integrator_inputs(counts)
    rows = []
    for loop_gain in LOOP_GAINS:
        print(f"study: loop gain T = {loop_gain}", flush=True)
        first = with_loop_gain(a, cin1, ci1, loop_gain)
        second = with_loop_gain(a, cin2, ci2, loop_gain)
        f = figures(model_builder(first, units_f, counts, vref, second=second)(coef))
        rows.append((loop_gain, f["sndr_peak_db"], f["dr_db"]))
    return rows


def meets_needs(sndr, dr):
    return sndr >= GAIN_NEEDS["sndr_peak_db"] and dr >= GAIN_NEEDS["dr_db"]


def loop_gain_requirement(rows):
    """The smallest trial loop gain T at which that trial and every larger one meet GAIN_NEEDS: a trial
    that passes below a failing one is not taken, since the figures then do not settle with T."""
    ordered = sorted(rows)
    found = None
    for loop_gain, sndr, dr in reversed(ordered):
        if not meets_needs(sndr, dr):
            break
        found = loop_gain
    if found is None:
        raise ValueError(f"no trial loop gain up to {ordered[-1][0]} meets {GAIN_NEEDS}")
    return found


def fault_figures(loop):
    """Peak SNDR and the largest swing over the sweep, for a faulty loop."""
    sndr, s1, s2, _ = sweep(loop)
    return {"sndr_peak_db": float(np.max(sndr)), "swing_vref": float(max(s1.max(), s2.max()))}


def fmt(x):
    return "-inf" if x == -np.inf else f"{x:.6g}"


def write_toml(r, path):
    c, s, q, f = r["realised"], r["scaled"], r["counts"], r["final"]
    lines = [
        f"# Generated by study/coefficients.py (make study) for kit {r['kit']}; do not edit by hand.",
        f'kit = "{r["kit"]}"',
        f"vref_v = {fmt(r['vref'])}",
        f"unit1_ff = {fmt(r['unit1_ff'])}  # capcc_int1's unit, {r['units_um']['capcc_int1'][0]:g} x {r['units_um']['capcc_int1'][1]:g} um",
        f"unit2_ff = {fmt(r['unit2_ff'])}  # capcc_int2's unit, {r['units_um']['capcc_int2'][0]:g} x {r['units_um']['capcc_int2'][1]:g} um",
        "",
        "[scaled]  # integrator scaling, swing target 0.6 VREF",
        f"a1 = {fmt(s.a1)}", f"b1 = {fmt(s.b1)}", f"c1 = {fmt(s.c1)}", f"a2 = {fmt(s.a2)}",
        f"f1 = {fmt(r['f1'])}", f"f2 = {fmt(r['f2'])}  # the quantiser's gain k in the linear model",
        "",
        "[counts]  # units per side: Cs1 (input and DAC), Ci1, Cs2, Cd2, Ci2",
        f"cs1 = {q.cs1}", f"ci1 = {q.ci1}", f"cs2 = {q.cs2}", f"cd2 = {q.cd2}", f"ci2 = {q.ci2}",
        "",
        "[realised]  # every later simulation and the layout use these",
        f"a1 = {fmt(c.a1)}", f"b1 = {fmt(c.b1)}", f"c1 = {fmt(c.c1)}", f"a2 = {fmt(c.a2)}",
        f"ntf_error_db = {fmt(r['ntf_error_db'])}",
        "",
        "[peak]  # realised loop, tt, with noise, assumed integrator limits",
        f"input_dbfs = {fmt(f['peak_input_dbfs'])}  # the peak-SNDR input every bench uses",
        f"sndr_peak_db = {fmt(f['sndr_peak_db'])}",
        f"sndr_peak_at_dbfs = {fmt(f['peak_at_dbfs'])}",
        f"dr_db = {fmt(f['dr_db'])}",
        f"hd3_dbc_at_minus6_dbfs = {fmt(f['hd3_dbc'])}",
        f"swing_model_vref = {fmt(f['swing_model_vref'])}",
        "",
    ]
    o = r["ota"]
    lines += ["[ota]  # loop gain T = A*beta that both integrators need; size the OTA as A = T/beta with the measured beta",
              f"loop_gain_min = {o['loop_gain_min']}  # the smallest trial T that, with every larger one, meets the figures below",
              f"beta_int1_ideal = {fmt(o['beta_int1_ideal'])}  # Ci1/(Ci1 + Cs1)",
              f"beta_int2_ideal = {fmt(o['beta_int2_ideal'])}  # Ci2/(Ci2 + Cs2 + Cd2)",
              f"a_int1_at_ideal_beta = {fmt(o['a_int1_at_ideal_beta'])}",
              f"a_int2_at_ideal_beta = {fmt(o['a_int2_at_ideal_beta'])}",
              f"needs_sndr_peak_db = {fmt(GAIN_NEEDS['sndr_peak_db'])}", f"needs_dr_db = {fmt(GAIN_NEEDS['dr_db'])}", ""]
    for name, fig in r["faults"].items():
        lines += [f"[faults.{name}]  # model prediction", f"sndr_peak_db = {fmt(fig['sndr_peak_db'])}",
                  f"swing_vref = {fmt(fig['swing_vref'])}", ""]
    path.write_text("\n".join(lines))
