#!/usr/bin/env python3
"""OTA second simulations: the ota_op, ota_loop and ota_noise figures against hand estimates and own decks.

Reads the three benches' runs that `signoff sim CONFIG BENCH --schematic --corner CORNER` left in
build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER/ (run.sp, cells.spice, run.log), writes its own ngspice
decks to build/ota_checks/CONFIG/CORNER/ on the header of those runs (the same models, temperature and
cells), runs them with one thread and compares:

  a. T at 10 Hz and near its unity-gain frequency (ota_loop, Tian's method) against the open-loop OTA's
     gain times beta_ota and beta_ota_ugf: an .ac of the OTA alone, its bias held by a slow servo, each output
     loaded as in ota_loop (ota_load_ff and the first array, the summing nodes carrying the OTA input that
     ota_input_ff shows);
  b. the white density (ota_noise) against the channel noise of the pair, the output sources and the folding sinks
     referred to the input, with gm and current from the op; and the folded in-band noise against
     white^2 x pi/2 x beta_ota x f_u / OSR, f_u = gm1 / (2 pi C_eff);
  c. the supply current (ota_op) against IBIAS times the branches' unit counts;
  d. the OTA's input (ota_input_lf_ff at 10 Hz, ota_input_ff at the loop's unity-gain frequency) against
     Im(Y)/omega of the input admittance in the integrating phase, a current driven into each summing node;
     beta_ota against Ci / (Ci + Cs + Cp + C_in) from the array's own capacitances and that C_in; and the
     gain T/beta at 10 Hz (dc_gain_db, and gain_06_db with the output held at +-0.6 vdd) against the OTA's
     v_out/v_in in the same deck, its output held where the bench holds it.

Usage: python3 benches/ota_checks.py --config dsm2-KIT [--corner tt]
Exits 1 when a comparison misses its bound or anything it needs is missing or unread.
"""
import argparse
import cmath
import math
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Take the shared readers and runner from the model package
sys.path.insert(0, str(ROOT))
from model import ngspice_files  # noqa: E402
from model.ngspice_files import spice_number  # noqa: E402

BENCHES = ("ota_op", "ota_loop", "ota_noise")
PARAM_LINE = re.compile(r"^\s*\.(?:param|csparam)\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Bounds
# each catches a factor of 2, a missing pi/2 or a swapped side; the current one also a missing unit (8 %)
T_10HZ_TOLERANCE = 0.05
T_UGF_TOLERANCE = 0.10
PM_TOLERANCE_DEG = 5.0
WHITE_RATIO = (1 / math.sqrt(2), math.sqrt(2))
FOLDED_TOLERANCE = 0.15
CURRENT_TOLERANCE = 0.06

# Bounds of the input checks
# the input's catch a factor of 2, a ratio of real parts (15 % at the UGF), the voltage run at the UGF (4 %)
# and Ci at its drawn value (1.4 %); beta's a factor of 2 in the input (3 %); the gain's the UGF's beta in
# place of the 10 Hz one (0.3 dB) and, at the swing's edges, the zero output's (0.06 dB)
INPUT_TOLERANCE = 0.01
BETA_TOLERANCE = 0.005
GAIN_TOLERANCE_DB = 0.03

# Frequencies of the input checks: the gain rows' 10 Hz, and any one for the array, which holds only capacitors
LOW_FREQUENCY = 10.0
ARRAY_FREQUENCY = 1e6

# Hold the admittance decks' summing nodes by inductors, as ota_loop does
# with a resistive path the gain read at 10 Hz moves with its value, 0.9 % from 1e11 to 1e17 ohm at the same
# operating point, and freezing the servo does not move it; ota_loop's own reading holds from 1e10 to 1e14 H
DC_PATH_HENRY = 1e14

# Figures of ota_loop that the checks read
LOOP_FIGURES = ["loop_gain_db", "ugf_mhz", "pm_deg", "beta_ota", "beta_array", "beta_ota_ugf", "dc_gain_db",
                "ci_ff", "ota_input_ff", "ota_input_lf_ff", "vod_high_v", "vod_low_v", "gain_06_db"]

# A pair at gm/Id above this is taken as in weak inversion
WEAK_INVERSION_GM_ID = 20.0

# Unit counts of the supply branches: IBIAS (through its diode XB0), the three pfet bias branches (counted at
# the nfets XB1 and XB2 that feed two of them, and at XBP2), the tail and the output sources; the folding
# sinks' 5 units a side come out of the tail and the output sources and draw nothing more from VDD
SUPPLY_BRANCHES = {"XB0": 1, "XB1": 1, "XB2": 1, "XBP2": 1, "XT": 8, "XSP": 1, "XSN": 1}
INFORMATION_BRANCHES = {"XQP": 5, "XQN": 5}


class CheckError(Exception):
    """A run, file or figure the checks cannot use; the program then fails."""


def say(text):
    print(f"ota_checks: {text}", flush=True)


# ---- the benches' runs ----------------------------------------------------------------------------

def run_folder(config, bench, corner, root=ROOT):
    return ngspice_files.signoff_run_folder(config, bench, corner, root)


def shared(reader, *args):
    """One of the model package's run readers, its error as this program's."""
    try:
        return reader(*args)
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error


def read_figures(text, where):
    """name -> value of every 'name = number' line; the last one of a name counts."""
    return shared(ngspice_files.read_figures, text, where)


def need(figures, names, where):
    return shared(ngspice_files.need_figures, figures, names, where)


def read_run(folder):
    """The header lines (models to cells), the cells file and the figures of one bench run."""
    return shared(ngspice_files.read_bench_run, folder)


# Values the checks take from a run's header
HEADER_VALUES = ("temperature", "vdd", "ota_input_common_mode", "ota_bias_current", "ota_load_ff", "int1_unit_ff",
                 "cs1_units", "ci1_units", "oversampling_ratio")


def header_values(header, where):
    """Temperature, supply and the bench values that the header's includes hold; a value the checks take
    that is missing or not a finite number fails, naming its file."""
    texts = {}
    for line in header:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            texts["temperature"] = (words[1], where)

        # Read the bench values the header includes
        match = re.match(r'^\s*\.include\s+"?([^"\s]+bench\.param)"?\s*$', line)
        if match:
            path = pathlib.Path(match.group(1))
            if not path.is_file():
                raise CheckError(f"{where}: includes {path}, which is missing")
            for text in path.read_text().splitlines():
                found = PARAM_LINE.match(text)
                if found:
                    texts[found.group(1)] = (found.group(2), path)
        found = PARAM_LINE.match(line)
        if found and found.group(1).lower() == "vdd":
            texts["vdd"] = (found.group(2), where)

    # Take each value the checks need as a number
    values = {}
    for name in HEADER_VALUES:
        if name not in texts:
            raise CheckError(f"{where}: no {name}")
        text, source = texts[name]
        values[name] = spice_number(text)
        if values[name] is None:
            raise CheckError(f"{source}: {name} is {text!r}, not a finite number")
    return values


def device_paths(cells, cell="ota_fc"):
    """ngspice path of each transistor of the cell, m.xdut.<instance>.m<model>, from the cells file."""
    paths = {}
    inside = False
    for line in cells.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0].upper() == "X" and len(words) >= 6:
            paths[words[0].upper()] = f"m.xdut.{words[0].lower()}.m{words[5].lower()}"
    wanted = sorted(set(SUPPLY_BRANCHES) | set(INFORMATION_BRANCHES) | {"XIP"})
    missing = [name for name in wanted if name not in paths]
    if missing:
        raise CheckError(f"{cells}: subcircuit {cell} lacks {', '.join(missing)}")
    return paths


# ---- own decks ------------------------------------------------------------------------------------

def op_deck(header, paths):
    """The OTA's operating point with gm and current of every device the checks use."""
    lines = ["ota_checks op: operating point of the OTA, its output common mode held by a CMFB loop", *header,
             "Xdut inp inn outp outn vcmfb ibias vdd 0 ota_fc",
             "Vdd vdd 0 {vdd}",
             "Vinp inp 0 {ota_input_common_mode}",
             "Vinn inn 0 {ota_input_common_mode}",
             "Ibias vdd ibias {ota_bias_current}",
             "Bcmfb vcmfb 0 V = 0.7 + 0.7 * tanh(1000 * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / 0.7)",
             ".control", "set num_threads=1", "op", "let idd = -i(vdd)", "print idd"]
    for name in sorted(set(SUPPLY_BRANCHES) | set(INFORMATION_BRANCHES) | {"XIP"}):
        key = name.lower()
        lines += [f"let id_{key} = abs(@{paths[name]}[id])", f"let gm_{key} = @{paths[name]}[gm]",
                  f"print id_{key} gm_{key}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def open_loop_deck(header, input_ff, frequency_ugf):
    """The open-loop OTA's differential gain at 10 Hz and at the loop's unity-gain frequency."""
    lines = ["ota_checks open loop: differential gain of the OTA, loaded as in ota_loop", *header,
             "Xdut g_p g_n out_p out_n vcmfb ibias vdd 0 ota_fc",
             "Xarr sum_p 0 sum_p out_n sum_n 0 sum_n out_p 0 capcc_int1",
             f"Cin_p sum_p 0 {input_ff:.6g}f",
             f"Cin_n sum_n 0 {input_ff:.6g}f",
             "Rsum_p sum_p 0 1e12",
             "Rsum_n sum_n 0 1e12",
             "Clp out_p 0 {ota_load_ff * 1e-15}",
             "Cln out_n 0 {ota_load_ff * 1e-15}",
             "Vdd vdd 0 {vdd}",
             "Ibias vdd ibias {ota_bias_current}",
             "Bcmfb vcmfb 0 V = 0.7 + 0.7 * tanh(1000 * ((v(out_p) + v(out_n)) / 2 - ota_output_common_mode) / 0.7)",
             "Vid vid 0 dc 0 ac 1",
             "Bservo servo_raw 0 V = 0.3 * tanh(10 * (v(out_n) - v(out_p)) / 0.3)",
             "Rservo servo_raw servo 1e6",
             "Cservo servo 0 1",
             "Bg_p g_p 0 V = ota_input_common_mode + (v(vid) + v(servo)) / 2",
             "Bg_n g_n 0 V = ota_input_common_mode - (v(vid) + v(servo)) / 2",
             ".control", "set num_threads=1",
             "ac lin 1 10 10",
             "let a10_re = real(v(out_p) - v(out_n))", "let a10_im = imag(v(out_p) - v(out_n))",
             "print a10_re a10_im",
             f"ac lin 1 {frequency_ugf:.6g} {frequency_ugf:.6g}",
             "let augf_re = real(v(out_p) - v(out_n))", "let augf_im = imag(v(out_p) - v(out_n))",
             "print augf_re augf_im",
             ".endc", ".end", ""]
    return "\n".join(lines)


def admittance_deck(header, frequency_ugf, output_v=0.0):
    """The OTA in the integrating phase, loaded as in ota_loop, its differential output held at output_v by a
    slow servo and a differential current driven into its summing nodes: the OTA's input admittance through
    zero-volt sources at its inputs, and its gain v_out/v_in, at 10 Hz and at the loop's unity-gain frequency."""
    lines = ["ota_checks admittance: input admittance of the OTA in the first integrator's integrating phase", *header,
             "Xdut in_p in_n out_p out_n vcmfb ibias vdd 0 ota_fc",
             "Vsense_p sum_p in_p dc 0",
             "Vsense_n sum_n in_n dc 0",
             "Xarr sum_p 0 sum_p out_n sum_n 0 sum_n out_p 0 capcc_int1",
             "Clp out_p 0 {ota_load_ff * 1e-15}",
             "Cln out_n 0 {ota_load_ff * 1e-15}",
             "Vdd vdd 0 {vdd}",
             "Ibias vdd ibias {ota_bias_current}",
             "Bcmfb vcmfb 0 V = 0.7 + 0.7 * tanh(1000 * ((v(out_p) + v(out_n)) / 2 - ota_output_common_mode) / 0.7)",
             f"Bservo servo_raw 0 V = 0.3 * tanh(10 * ({output_v:.6g} - v(out_p) + v(out_n)) / 0.3)",
             "Rservo servo_raw servo 1e6",
             "Cservo servo 0 10u",
             "Bbias_p bias_p 0 V = ota_input_common_mode + v(servo) / 2",
             "Bbias_n bias_n 0 V = ota_input_common_mode - v(servo) / 2",
             f"Ldc_p sum_p bias_p {DC_PATH_HENRY:g}",
             f"Ldc_n sum_n bias_n {DC_PATH_HENRY:g}",
             "Idrive_p 0 sum_p dc 0 ac 0.5",
             "Idrive_n 0 sum_n dc 0 ac 0.5 180",
             ".control", "set num_threads=1"]
    for name, frequency in (("10", LOW_FREQUENCY), ("ugf", frequency_ugf)):
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  "let y = (i(vsense_p) - i(vsense_n)) / (v(in_p) - v(in_n))",
                  "let a = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))",
                  f"let y{name}_re = real(y)", f"let y{name}_im = imag(y)",
                  f"let a{name}_re = real(a)", f"let a{name}_im = imag(a)",
                  f"print y{name}_re y{name}_im a{name}_re a{name}_im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_deck(header):
    """The first array alone, wired as in ota_loop: its feedback capacitance Ci (tops held, the Ci bottoms
    driven) and each summing node's total Ci + Cs + Cp (tops driven, every bottom held), both differential."""
    lines = ["ota_checks array: feedback and total capacitance of the first array's summing nodes", *header,
             "Xarr top_p 0 top_p bot_n top_n 0 top_n bot_p 0 capcc_int1",
             "* Hold the tops in the first run; their phases serve the second, which drives them",
             "Vtop_p top_p 0 dc 0 ac 0",
             "Vtop_n top_n 0 dc 0 ac 0 180",
             "Vbot_p bot_p 0 dc 0 ac 0.5 180",
             "Vbot_n bot_n 0 dc 0 ac 0.5",
             ".control", "set num_threads=1",
             f"ac lin 1 {ARRAY_FREQUENCY:.6g} {ARRAY_FREQUENCY:.6g}",
             "let y = (i(vtop_p) - i(vtop_n)) / (v(bot_n) - v(bot_p))",
             "let yci_re = real(y)", "let yci_im = imag(y)",
             "print yci_re yci_im",
             "alter vtop_p acmag = 0.5", "alter vtop_n acmag = 0.5",
             "alter vbot_p acmag = 0", "alter vbot_n acmag = 0",
             f"ac lin 1 {ARRAY_FREQUENCY:.6g} {ARRAY_FREQUENCY:.6g}",
             "* Turn the sources' currents into the nodes' own: ngspice counts a source's current into its + pin",
             "let y = -(i(vtop_p) - i(vtop_n)) / (v(top_p) - v(top_n))",
             "let ytotal_re = real(y)", "let ytotal_im = imag(y)",
             "print ytotal_re ytotal_im",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, text, cells):
    """Run one deck with ngspice in its folder (model/ngspice_files.py); its printed figures."""
    shutil.copyfile(cells, folder / "cells.spice")
    say(f"running {folder / name}.sp")
    try:
        output = ngspice_files.run_deck(folder, f"{name}.sp", text)
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error
    return read_figures(output, folder / f"{name}.log")


# ---- the hand estimates -----------------------------------------------------------------------------

def white_by_hand(op, kelvin):
    """Input-referred differential white density (V/sqrt(Hz)) and the pair's form: each side's drain noise
    currents over gm1. The pair takes 2qI in weak inversion, else 4kT(2/3)gm; the sources and sinks
    4kT(2/3)gm."""
    gm1, id1 = op["gm_xip"], op["id_xip"]
    weak = gm1 / id1 > WEAK_INVERSION_GM_ID
    pair = 2 * CHARGE * id1 if weak else 4 * BOLTZMANN * kelvin * (2 / 3) * gm1
    loads = 4 * BOLTZMANN * kelvin * (2 / 3) * (op["gm_xsp"] + op["gm_xqp"])
    density = math.sqrt(2 * (pair + loads)) / gm1
    strong = math.sqrt(16 * BOLTZMANN * kelvin / (3 * gm1) * (1 + (op["gm_xsp"] + op["gm_xqp"]) / gm1))
    return density, ("weak inversion, 2qI" if weak else "strong inversion, 4kT(2/3)gm"), strong


def folded_by_hand(white, values, op, beta_ota, input_ff):
    """Folded white noise in band, V: white^2 x pi/2 x beta x f_u / OSR, f_u = gm1 / (2 pi C_eff)."""
    unit = values["int1_unit_ff"] * 1e-15
    ci, cs, cin = values["ci1_units"] * unit, values["cs1_units"] * unit, input_ff * 1e-15
    effective = values["ota_load_ff"] * 1e-15 + ci * (cs + cin) / (ci + cs + cin)
    unity = op["gm_xip"] / (2 * math.pi * effective)
    return white * math.sqrt(math.pi / 2 * beta_ota * unity / values["oversampling_ratio"]), unity, effective


def white_agrees(measured, hand):
    """The bench's white density within a factor of 2 in power of the hand's."""
    if not hand > 0:
        return False
    return WHITE_RATIO[0] <= measured / hand <= WHITE_RATIO[1]


def supply_by_hand(values):
    return values["ota_bias_current"] * sum(SUPPLY_BRANCHES.values())


# ---- the second simulation of the OTA's input -------------------------------------------------------

def capacitance_ff(imaginary_siemens, frequency):
    """Im(Y)/omega of an admittance, in fF."""
    if not frequency > 0:
        raise CheckError(f"frequency {frequency:.4g} Hz: no capacitance from it")
    return imaginary_siemens / (2 * math.pi * frequency) * 1e15


def gain_db(admittance, where):
    """|v_out/v_in| at 10 Hz of one admittance deck, in dB."""
    gain = abs(complex(admittance["a10_re"], admittance["a10_im"]))
    if not gain > 0:
        raise CheckError(f"{where}: gain {gain:.4g} at 10 Hz")
    return 20 * math.log10(gain)


def second_input(admittance, array, frequency_ugf, edges):
    """The second simulation's figures: C_in at 10 Hz and at the UGF, the array's Ci and node total, beta from
    the capacitor sum Ci / (Ci + Cs + Cp + C_in) at 10 Hz, the OTA's gain |v_out/v_in| at 10 Hz in dB, and the
    smaller gain of the decks in edges, the output held at +0.6 and -0.6 vdd."""
    second = {"cin_10_ff": capacitance_ff(admittance["y10_im"], LOW_FREQUENCY),
              "cin_ugf_ff": capacitance_ff(admittance["yugf_im"], frequency_ugf),
              "ci_ff": capacitance_ff(array["yci_im"], ARRAY_FREQUENCY),
              "total_ff": capacitance_ff(array["ytotal_im"], ARRAY_FREQUENCY)}
    bad = [f"{name} {value:.4g} fF" for name, value in second.items() if not value > 0]
    if bad:
        raise CheckError(f"admittance and array decks: {', '.join(bad)}, not a capacitance")
    if not edges:
        raise CheckError("admittance decks: no deck at the swing's edges")
    second["beta"] = second["ci_ff"] / (second["total_ff"] + second["cin_10_ff"])
    second["beta_array"] = second["ci_ff"] / second["total_ff"]
    second["gain_10_db"] = gain_db(admittance, "admittance deck")
    second["gain_06_db"] = min(gain_db(edge, "admittance deck at the swing's edge") for edge in edges)
    return second


# ---- comparisons ------------------------------------------------------------------------------------

def within(measured, expected, tolerance):
    """Relative agreement: |measured / expected - 1| <= tolerance; a zero or negative expectation fails."""
    if not expected > 0:
        return False
    return abs(measured / expected - 1) <= tolerance


def compare(results, name, measured, expected, ok, bound, unit=""):
    verdict = "PASS" if ok else "FAIL"
    print(f"{verdict}  {name}: {measured:.5g}{unit} against {expected:.5g}{unit} ({bound})", flush=True)
    results.append((name, ok))


def input_comparisons(loop, second):
    """(name, bench figure, second figure, verdict, bound, unit) for the OTA's input, beta_ota and the gain."""
    input_bound = f"within {INPUT_TOLERANCE:.0%}"
    return [
        ("OTA input at 10 Hz, bench against Im(Y)/omega", loop["ota_input_lf_ff"], second["cin_10_ff"],
         within(loop["ota_input_lf_ff"], second["cin_10_ff"], INPUT_TOLERANCE), input_bound, " fF"),
        (f"OTA input at the UGF, {loop['ugf_mhz']:.4g} MHz, bench against Im(Y)/omega", loop["ota_input_ff"],
         second["cin_ugf_ff"], within(loop["ota_input_ff"], second["cin_ugf_ff"], INPUT_TOLERANCE), input_bound, " fF"),
        ("beta_ota, bench against Ci / (Ci + Cs + Cp + C_in)", loop["beta_ota"], second["beta"],
         within(loop["beta_ota"], second["beta"], BETA_TOLERANCE), f"within {BETA_TOLERANCE:.1%}", ""),
        ("gain at 10 Hz, bench T/beta_ota against |v_out/v_in|", loop["dc_gain_db"], second["gain_10_db"],
         abs(loop["dc_gain_db"] - second["gain_10_db"]) <= GAIN_TOLERANCE_DB, f"within {GAIN_TOLERANCE_DB:g} dB", " dB"),
        ("gain at +-0.6 vdd, bench gain_06_db against |v_out/v_in| there, the smaller", loop["gain_06_db"],
         second["gain_06_db"], abs(loop["gain_06_db"] - second["gain_06_db"]) <= GAIN_TOLERANCE_DB,
         f"within {GAIN_TOLERANCE_DB:g} dB", " dB"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True, help="configuration name, e.g. dsm2-<kit>")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default=str(ROOT), help="project root holding build/signoff")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    results = []

    try:
        # Read the three benches' runs
        runs = {bench: read_run(run_folder(args.config, bench, args.corner, root)) for bench in BENCHES}
        header, cells, _ = runs["ota_loop"]
        values = header_values(header, run_folder(args.config, "ota_loop", args.corner, root) / "run.sp")
        loop = need(runs["ota_loop"][2], LOOP_FIGURES, "ota_loop")
        noise = need(runs["ota_noise"][2], ["vn_white_nv", "enbw_mhz", "folded_uv"], "ota_noise")
        supply = need(runs["ota_op"][2], ["idd_ua"], "ota_op")
        kelvin = values["temperature"] + 273.15
        say(f"{args.config} at {args.corner}: {kelvin:.2f} K, vdd {values['vdd']} V")

        # Run the own decks
        folder = root / "build" / "ota_checks" / args.config / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        paths = device_paths(cells)
        op = need(run_deck(folder, "op", op_deck(header, paths), cells),
                  [f"{kind}_{name.lower()}" for name in sorted(set(SUPPLY_BRANCHES) | set(INFORMATION_BRANCHES) | {"XIP"})
                   for kind in ("id", "gm")] + ["idd"], "op deck")
        ugf = loop["ugf_mhz"] * 1e6
        gain = need(run_deck(folder, "open_loop", open_loop_deck(header, loop["ota_input_ff"], ugf), cells),
                    ["a10_re", "a10_im", "augf_re", "augf_im"], "open-loop deck")
        admittance_names = [f"{kind}{name}_{part}" for kind in ("y", "a") for name in ("10", "ugf") for part in ("re", "im")]
        admittance = need(run_deck(folder, "admittance", admittance_deck(header, ugf), cells),
                          admittance_names, "admittance deck")
        edges = [need(run_deck(folder, f"admittance_{name}", admittance_deck(header, ugf, loop[f"vod_{name}_v"]), cells),
                      admittance_names, f"admittance deck at vod_{name}_v")
                 for name in ("high", "low")]
        array = need(run_deck(folder, "array", array_deck(header), cells),
                     ["yci_re", "yci_im", "ytotal_re", "ytotal_im"], "array deck")
        second = second_input(admittance, array, ugf, edges)
    except CheckError as error:
        say(f"FAIL: {error}")
        return 1

    # a. Loop gain against A times beta
    print(f"a. loop gain: OTA input {loop['ota_input_ff']:.1f} fF a summing node (ota_input_ff, at the UGF)")
    a10 = complex(gain["a10_re"], gain["a10_im"])
    augf = complex(gain["augf_re"], gain["augf_im"])
    t10 = 10 ** (loop["loop_gain_db"] / 20)
    compare(results, "T at 10 Hz, probe against |A| beta_ota", t10, abs(a10) * loop["beta_ota"],
            within(t10, abs(a10) * loop["beta_ota"], T_10HZ_TOLERANCE), f"within {T_10HZ_TOLERANCE:.0%}")
    compare(results, f"|A| beta_ota_ugf at the probe's UGF, {loop['ugf_mhz']:.4g} MHz", abs(augf) * loop["beta_ota_ugf"], 1.0,
            within(abs(augf) * loop["beta_ota_ugf"], 1.0, T_UGF_TOLERANCE), f"within {T_UGF_TOLERANCE:.0%}")
    margin = 180 + math.degrees(cmath.phase(augf))
    compare(results, "phase margin, probe against 180 + phase(A)", loop["pm_deg"], margin,
            abs(loop["pm_deg"] - margin) <= PM_TOLERANCE_DEG, f"within {PM_TOLERANCE_DEG:g} deg", " deg")

    # b. White and folded noise by hand
    white, form, strong = white_by_hand(op, kelvin)
    print(f"b. noise: pair gm {op['gm_xip'] * 1e6:.2f} uS at {op['id_xip'] * 1e6:.3f} uA "
          f"(gm/Id {op['gm_xip'] / op['id_xip']:.1f} /V, {form}), sources {op['gm_xsp'] * 1e6:.2f} uS, "
          f"sinks {op['gm_xqp'] * 1e6:.2f} uS; 16kT/(3 gm1) with the loads' share gives {strong * 1e9:.2f} nV/sqrt(Hz)")
    measured_white = noise["vn_white_nv"] * 1e-9
    compare(results, "white density, bench against hand", noise["vn_white_nv"], white * 1e9,
            white_agrees(measured_white, white), "within a factor of 2 in power", " nV/sqrt(Hz)")
    folded, unity, effective = folded_by_hand(measured_white, values, op, loop["beta_ota"], loop["ota_input_lf_ff"])
    print(f"   folded by hand: bench white x sqrt(pi/2 x beta_ota x f_u / OSR), f_u = gm1 / (2 pi C_eff) = "
          f"{unity / 1e6:.3g} MHz with C_eff = C_load + Ci1 (Cs1 + Cin) / (Ci1 + Cs1 + Cin) = {effective * 1e15:.0f} fF; "
          f"bench enbw {noise['enbw_mhz']:.4g} MHz against pi/2 beta f_u {math.pi / 2 * loop['beta_ota'] * unity / 1e6:.4g} MHz")
    compare(results, "folded white noise in band, bench against hand", noise["folded_uv"], folded * 1e6,
            within(noise["folded_uv"], folded * 1e6, FOLDED_TOLERANCE), f"within {FOLDED_TOLERANCE:.0%}", " uV")

    # c. Supply current against the branches
    print("c. supply: " + ", ".join(f"{name} {op[f'id_{name.lower()}'] * 1e6:.3f} uA ({count} units)"
                                    for name, count in {**SUPPLY_BRANCHES, **INFORMATION_BRANCHES}.items()))
    expected = supply_by_hand(values) * 1e6
    compare(results, f"supply current, bench against IBIAS x {sum(SUPPLY_BRANCHES.values())} units", supply["idd_ua"], expected,
            within(supply["idd_ua"], expected, CURRENT_TOLERANCE), f"within {CURRENT_TOLERANCE:.0%}", " uA")

    # d. The OTA's input, beta and gain against the integrating phase driven at its summing nodes
    print(f"d. input: Im(Y)/omega {second['cin_10_ff']:.2f} fF at 10 Hz and {second['cin_ugf_ff']:.2f} fF at "
          f"{loop['ugf_mhz']:.4g} MHz; array Ci {second['ci_ff']:.1f} fF (bench {loop['ci_ff']:.1f}), "
          f"node {second['total_ff']:.1f} fF, Ci/node {second['beta_array']:.5f} (bench beta_array {loop['beta_array']:.5f})")
    for name, measured, expected, ok, bound, unit in input_comparisons(loop, second):
        compare(results, name, measured, expected, ok, bound, unit)

    # Give the verdict
    failed = [name for name, ok in results if not ok]
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    say("PASS" if not failed else f"FAIL: {'; '.join(failed)}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
