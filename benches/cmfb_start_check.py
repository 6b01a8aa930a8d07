#!/usr/bin/env python3
"""CMFB start check: the cmfb_start bench's count from VCMFB at VDD against a charge-sharing estimate.

Reads the run that `signoff sim CONFIG cmfb_start --corner CORNER` left in
build/signoff/CONFIG.sim.cmfb_start/spec/cmfb_start/CORNER/ (run.sp, cells.spice, run.log) and takes the count
of the start with VCMFB at VDD and the outputs at VSS. On the same header and cells it runs one deck of its
own in build/cmfb_start_check/CONFIG/CORNER/: the outputs held at VSS, the CMFB's switches open, VCMFB ramped
from VDD to the sinks' bias; the charge it takes gives VCMFB's capacitance C over that swing. Then by hand:

  1. In each P2 the sampling units join VCMFB. Both sides' units (the kit's MIM densities on the sizes of
     design/KIT/sizes.tcl) and the cells file's capacitance from their top plates to their bottoms (Cs) hold
     VBIAS - VCM, their bottoms now on the outputs at VSS; the top plates' capacitance to the other nets (Cp)
     holds VBIAS. VCMFB moves a share a = (Cs + Cp) / (C + Cs + Cp) of its way to
     VT = (Cs (VBIAS - VCM) + Cp VBIAS) / (Cs + Cp) a cycle, and falls from VDD to VBIAS, where the sinks let
     the outputs go, in ln((VDD - VT) / (VBIAS - VT)) / -ln(1 - a) cycles.
  2. From there the OTA holds VCMFB and each side's sensing unit shares its charge error with the sampling
     unit: the output common mode's error falls by sense / (sense + sample) a cycle from VCM to 5 mV.

The bench's count must lie within TOLERANCE of the sum, which catches a factor of 2 in the count or in the
share a.

Usage: python3 benches/cmfb_start_check.py --config dsm2-KIT [--corner tt]
Exits 1 when the comparison misses its bound or anything it needs is missing or unread.
"""
import argparse
import math
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Take the shared runner from the model package
sys.path.insert(0, str(ROOT))
from model import kit as kitfacts  # noqa: E402
from model import ngspice_files  # noqa: E402

BENCH = "cmfb_start"
START = "vcmfb_vdd_out_vss_cycles"
WINDOW_V = 5e-3

# Judge the bench's count against the estimate
# at tt a share twice as large gives 8 cycles, half as large 20, against the bench's 13
TOLERANCE = 0.2

# Name the sampling units' plates as cmfb_sc's schematic does
TOPS = ("spt", "snt")
BOTTOMS = ("spb", "snb")

# Ramp VCMFB slowly: 1.8 V in 1 us draws about 2 uA into 1 pF
RAMP_START_S = 1e-6
RAMP_END_S = 2e-6


class CheckError(Exception):
    """A run, file or figure the check cannot use; the program then fails."""


def say(text):
    print(f"cmfb_start_check: {text}", flush=True)


# ---- the bench's run --------------------------------------------------------------------------------

def run_folder(config, corner, root=ROOT):
    return ngspice_files.signoff_run_folder(config, BENCH, corner, root)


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
    """The named figures, each present and finite."""
    return shared(ngspice_files.need_figures, figures, names, where)


def read_run(folder):
    """The header lines (models to cells), the cells file and the figures of the bench's run."""
    return shared(ngspice_files.read_bench_run, folder)


def cmfb_units(sizes):
    """The CMFB's sensing and sampling units a side and the unit's width and length (um), from a sizes.tcl
    read by tclsh."""
    if not sizes.is_file():
        raise CheckError(f"{sizes}: no such file")
    script = (f"source {{{sizes}}}; set c [dict get $sizes cmfb_sc]; "
              "puts \"[dict get $c sense] [dict get $c sample] [dict get $c w] [dict get $c l]\"")
    run = subprocess.run(["tclsh"], input=script + "\n", capture_output=True, text=True)
    words = run.stdout.split()
    shown = run.stderr.strip() or run.stdout.strip()
    if run.returncode != 0 or len(words) != 4 or not all(word.isdigit() and int(word) > 0 for word in words[:2]):
        raise CheckError(f"{sizes}: cmfb_sc sense, sample, w and l not read: {shown}")
    size = [ngspice_files.spice_number(word) for word in words[2:]]
    if not all(value is not None and value > 0 for value in size):
        raise CheckError(f"{sizes}: cmfb_sc w and l {words[2:]} are not sizes")
    return int(words[0]), int(words[1]), size[0], size[1]


def unit_ff(kit, width, length):
    """One MIM unit's capacitance (fF) from the kit's area and perimeter densities (model/kit.py)."""
    try:
        return kitfacts.unit_cap_ff(kit, width, length)
    except ValueError as error:
        raise CheckError(str(error)) from error


def sampling_parasitics(cells, cell="cmfb_sc"):
    """The capacitance (fF) of the cell's capacitors from the sampling units' top plates to their bottoms,
    and from the tops to every other net but VCMFB; one top to the other and a top to VCMFB join in P2 and
    carry no charge. A schematic's cells file gives none."""
    lines = cells.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise CheckError(f"{cells}: {len(starts)} '.subckt {cell}' lines, one expected")
    bottoms_ff = tops_ff = 0.0
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0].lower().startswith(".ends"):
            break
        if len(words) < 4 or words[0][0].upper() != "C":
            continue
        nets = {words[1].lower(), words[2].lower()}
        if not nets & set(TOPS) or nets <= set(TOPS) or "vcmfb" in nets:
            continue
        value = ngspice_files.spice_number(words[3])
        if value is None or value < 0:
            raise CheckError(f"{cells}: {words[0]}: {words[3]!r} is not a capacitance")
        if nets & set(BOTTOMS):
            bottoms_ff += value * 1e15
        else:
            tops_ff += value * 1e15
    else:
        raise CheckError(f"{cells}: subcircuit {cell} has no .ends")
    return bottoms_ff, tops_ff


# ---- the own deck -----------------------------------------------------------------------------------

def charge_deck(header):
    """VCMFB ramped from VDD to 0 V with the outputs at VSS and every CMFB switch open; prints the charge it
    takes down to the sinks' bias, and the levels that the estimate needs."""
    lines = ["cmfb_start_check charge: VCMFB's capacitance from VDD to the sinks' bias, outputs at VSS", *header,
             "Xota sum_n sum_p outp outn vcmfb ibias vdd 0 ota_fc",
             "Xcmfb outp outn vcmfb vcm ibias p1 p1b p2 p2b vdd 0 cmfb_sc",
             "Xarray csp_t vcm sum_p outp csn_t vcm sum_n outn 0 capcc_int1",
             "Vsup vdd 0 {vdd}",
             "Ibias vdd ibias {ota_bias_current}",
             "Vcm vcm 0 {ota_output_common_mode}",
             "Vsump sum_p 0 {ota_input_common_mode}",
             "Vsumn sum_n 0 {ota_input_common_mode}",
             "Vcsp csp_t 0 {ota_input_common_mode}",
             "Vcsn csn_t 0 {ota_input_common_mode}",
             "Voutp outp 0 0",
             "Voutn outn 0 0",
             "Vp1 p1 0 0",
             "Vp2 p2 0 0",
             "Vp1b p1b 0 {vdd}",
             "Vp2b p2b 0 {vdd}",
             f"Vgate vcmfb 0 PWL(0 {{vdd}} {RAMP_START_S:g} {{vdd}} {RAMP_END_S:g} 0)",
             ".control", "set num_threads=1",
             f"tran 1n {RAMP_END_S:g}",
             "let vbias_v = v(ibias)[0]", "let vcm_v = v(vcm)[0]", "let vdd_v = v(vdd)[0]",
             "meas tran bias_time when v(vcmfb)=$&vbias_v fall=1",
             f"meas tran charge integ i(vgate) from={RAMP_START_S:g} to=$&bias_time",
             "let vcmfb_ff = abs(charge) / (vdd_v - vbias_v) * 1e15",
             "print vcmfb_ff vbias_v vcm_v vdd_v",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_charge_deck(folder, header, cells):
    """Run the charge deck in its folder; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cells, folder / "cells.spice")
    say(f"running {folder / 'charge.sp'}")
    try:
        output = ngspice_files.run_deck(folder, "charge.sp", charge_deck(header))
    except ngspice_files.SpiceFileError as error:
        raise CheckError(str(error)) from error
    return need(read_figures(output, folder / "charge.log"), ["vcmfb_ff", "vbias_v", "vcm_v", "vdd_v"], "charge deck")


# ---- the estimate -----------------------------------------------------------------------------------

def share_a_cycle(vcmfb_ff, sampling_ff):
    """The share of its way to the sampling units' level that VCMFB moves in one P2."""
    if not (vcmfb_ff > 0 and sampling_ff > 0):
        raise CheckError(f"capacitances {vcmfb_ff} and {sampling_ff} fF must both be positive")
    return sampling_ff / (vcmfb_ff + sampling_ff)


def slew_cycles(share, start_v, stop_v, target_v):
    """Cycles for an exponential approach of share a cycle to carry start_v to stop_v on its way to target_v."""
    if not 0 < share < 1:
        raise CheckError(f"share {share} a cycle is not between 0 and 1")
    if not (start_v - target_v) * (stop_v - target_v) > 0 or abs(stop_v - target_v) >= abs(start_v - target_v):
        raise CheckError(f"{stop_v:.4g} V does not lie between {start_v:.4g} V and its target {target_v:.4g} V")
    return math.log((start_v - target_v) / (stop_v - target_v)) / -math.log(1 - share)


def settle_cycles(sense_units, sample_units, error_v, window_v=WINDOW_V):
    """Cycles for the common mode's error to fall from error_v to window_v by Cc / (Cc + Cs) a cycle."""
    if not (sense_units > 0 and sample_units > 0):
        raise CheckError(f"unit counts {sense_units} and {sample_units} must both be positive")
    if not abs(error_v) > window_v > 0:
        raise CheckError(f"error {error_v} V is not outside the window {window_v} V")
    ratio = sense_units / (sense_units + sample_units)
    return math.log(abs(error_v) / window_v) / -math.log(ratio)


def estimate(charge, sense_units, sample_units, unit, bottoms_ff, tops_ff):
    """Both steps' cycles from VCMFB at VDD with the outputs at VSS, the share a cycle and its target."""
    sampling_ff = 2 * sample_units * unit + bottoms_ff
    moving_ff = sampling_ff + tops_ff
    share = share_a_cycle(charge["vcmfb_ff"], moving_ff)
    target = (sampling_ff * (charge["vbias_v"] - charge["vcm_v"]) + tops_ff * charge["vbias_v"]) / moving_ff
    slew = slew_cycles(share, charge["vdd_v"], charge["vbias_v"], target)
    settle = settle_cycles(sense_units, sample_units, charge["vcm_v"])
    return slew, settle, share, target


def agrees(measured, expected, tolerance=TOLERANCE):
    """Relative agreement: |measured / expected - 1| <= tolerance; a zero or negative expectation fails."""
    if not expected > 0:
        return False
    return abs(measured / expected - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True, help="configuration name, e.g. dsm2-<kit>")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default=str(ROOT), help="project root holding build/signoff and design/")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    kit = args.config.split("-", 1)[-1]

    try:
        # Read the bench's run and the CMFB's units
        folder = run_folder(args.config, args.corner, root)
        header, cells, figures = read_run(folder)
        count = need(figures, [START], folder / "run.log")[START]
        sense, sample, width, length = cmfb_units(root / "design" / kit / "sizes.tcl")
        unit = unit_ff(kit, width, length)
        bottoms_ff, tops_ff = sampling_parasitics(cells)
        say(f"{args.config} at {args.corner}: the bench counts {count:g} cycles from VCMFB at VDD, outputs at VSS; "
            f"{sense} sensing and {sample} sampling units a side of {unit:.2f} fF ({width:g} x {length:g} um), "
            f"their tops {bottoms_ff:.1f} fF to the bottoms and {tops_ff:.1f} fF to other nets")

        # Measure VCMFB's capacitance
        charge = run_charge_deck(root / "build" / "cmfb_start_check" / args.config / args.corner, header, cells)
        slew, settle, share, target = estimate(charge, sense, sample, unit, bottoms_ff, tops_ff)
    except CheckError as error:
        say(f"FAIL: {error}")
        return 1

    # Compare the count with the estimate
    moving_ff = 2 * sample * unit + bottoms_ff + tops_ff
    print(f"1. VCMFB {charge['vcmfb_ff']:.0f} fF from {charge['vdd_v']:.3g} V to VBIAS {charge['vbias_v']:.4g} V, "
          f"sampling units with their tops {moving_ff:.1f} fF: {share:.4f} a cycle toward {target:.4f} V, "
          f"{slew:.1f} cycles", flush=True)
    print(f"2. the error from VCM {charge['vcm_v']:.3g} V to {WINDOW_V * 1e3:g} mV by "
          f"{sense}/({sense} + {sample}) a cycle: {settle:.1f} cycles", flush=True)
    expected = slew + settle
    ok = agrees(count, expected)
    verdict = "PASS" if ok else "FAIL"
    print(f"{verdict}  count from VCMFB at VDD, bench against hand: {count:g} against {expected:.1f} cycles "
          f"(within {TOLERANCE:.0%})", flush=True)
    say("PASS" if ok else "FAIL: the count and the estimate differ")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
