"""Paper check: rescale the Table I CRFF set of the scaling paper and compare it with its Table II.

Prints the assumptions, the f_i that the two tables imply, the printed Table II run as a loop,
the amplitude sweep, our one-by-one scaling (section II.D), every coefficient's ratio
ours / Table II for both readings of section II.B (last integrator kept or scaled), and how
much the measured f_i move with the amplitude.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import crff  # noqa: E402

AMPLITUDES_DBFS = np.linspace(-10, -1, 19)  # 0.5 dB steps
PLATEAU_DB = 1.0  # amplitudes this close to the peak SNR are equally "peak SNR"
AGREE = 0.005  # two estimates of one f_i agree within this relative difference
JITTER, JITTER_STEPS = 1e-4, 3  # relative amplitude steps, and how many each side
NAMES = [f"A_int{i}" for i in range(1, 7)] + [f"a{i}" for i in range(1, 7)]


def row(label, values, fmt="{:9.4f}"):
    return f"  {label:<28}" + "".join(fmt.format(v) for v in values)


def print_assumptions(feedback, tone_bin):
    print("Assumptions (the paper prints only A_int and a):")
    print("  CRFF: 3 resonators in cascade, integrator i = A_i/(sT); resonator j's odd integrator takes the")
    print("    previous output (u - v for j = 1) minus g_j times its even integrator; y = sum a_i x_i; 1 bit, +-1.")
    print("  CT loop, NRZ DAC (full clock), no excess loop delay; simulated exactly at", crff.SUBSTEPS,
          "instants per clock,")
    print("    swing = max |x_i| over them and the whole record, no clipping.")
    print("  NTF zeros: fs/4 + (-sqrt(3/5), 0, +sqrt(3/5)) * fs/(4*OSR) in resonators 1, 2, 3, OSR =", crff.OSR)
    print(row("  so g_j =", feedback))
    print(f"  Input: sine at bin {tone_bin} of {crff.POINTS} (fs/4 + {crff.INPUT_OFFSET_BINS}), phase 0, states 0;"
          " amplitude of greatest SNR in a sweep.")
    print(f"  Desired swing {crff.SWING} of VREF for every scaled integrator; f_i found one after another (II.D).")
    print("  Reading A (II.B): last integrator not scaled, f_6 = 1.")
    print("  Reading B: last integrator scaled too, then every a_i divided by f_6 so a_6 stays 1.")
    print()


def print_zero_orders():
    print("1. Which g_j: Table I's NTF (NRZ, impulse-invariant) for each order of the zeros over resonators 1-3")
    for name, (peak, mismatch) in crff.zero_order_check().items():
        print(f"  {name:<24} peak |NTF| {peak:6.3f}   poles off their mirror images -conj(p) by {mismatch:.4f}")
    print("  (A Toolbox fs/4 design, NTF a function of z**2, H_inf = 1.5: peak 1.5, poles in mirror pairs.)")
    print()


def print_implied(implied):
    print("2. f_i implied by Table I -> Table II (no assumption on g_j)")
    print(row("integrator i", range(1, 7), "{:9d}"))
    print(row("a'_i / a_i", implied["feedforward"]))
    print(row("chain prod(A)/prod(A')", implied["chain"]))
    print(row("chain / chain_6 (f_6 = 1)", implied["chain_last_one"]))
    ratio = implied["feedforward"] / implied["chain_last_one"]
    print(row("(a'/a) / (chain/chain_6)", ratio))
    agree = [i + 1 for i in range(6) if abs(ratio[i] - 1) < AGREE]
    print(f"  a'/a agrees with chain/chain_6 within {AGREE:.1%} for i = {agree}; not for "
          f"{[i + 1 for i in range(6) if i + 1 not in agree]}")
    print(f"  chain_6 = {implied['chain'][-1]:.4f}: with f_6 = 1, A'_1 = {crff.TABLE_II_GAINS[0]} needs f_1 = "
          f"{implied['chain'][0]:.4f}, a'_1 needs {implied['feedforward'][0]:.4f}")
    for i in (1, 3):
        gap = implied["feedforward"][i] / implied["chain_last_one"] - 1
        k = int(np.argmin(abs(gap)))
        print(f"  a'_{i + 1}/a_{i + 1} = {implied['feedforward'][i]:.4f}: nearest chain/chain_6 entry is "
              f"f_{k + 1} = {implied['chain_last_one'][k]:.4f} ({gap[k]:+.2%})")
    print()


def repaired_feedforward(implied):
    """Table II with a'_2, a'_4 replaced by a_i times the chain's f_i (f_6 = 1)."""
    fixed = crff.TABLE_II_FEEDFORWARD.copy()
    fixed[[1, 3]] = crff.TABLE_I_FEEDFORWARD[[1, 3]] * implied["chain_last_one"][[1, 3]]
    return fixed


def table_ii_sets(implied):
    """Table II as printed, and with a'_2, a'_4 from the chain; g'_j keep the NTF zeros (II.C)."""
    feedback = crff.resonator_feedback(crff.TABLE_II_GAINS, crff.zero_angles())
    return {"II printed": (crff.TABLE_II_GAINS, crff.TABLE_II_FEEDFORWARD, feedback),
            "II, chain a'2 a'4": (crff.TABLE_II_GAINS, repaired_feedforward(implied), feedback)}


def print_table_ii_ntf(sets, implied):
    print("3. Table II as a loop, g'_j keeping the NTF zeros (II.C); NTF with a' times chain_6 (undoing a_6 = 1)")
    for name, (gains, feedforward, feedback) in sets.items():
        peak = crff.ntf_peak(gains, feedforward * implied["chain"][-1], feedback)
        print(f"  {name:<24} a' = {np.round(feedforward, 4)}  peak |NTF| {peak:.3f}")
    print()


def run(coefficients, amplitude):
    """SNR, CT swings and clock-instant swings of one run."""
    bits, traces = crff.simulate(*coefficients, amplitude)
    swings = (np.abs(traces).max(0), np.abs(traces[::crff.SUBSTEPS]).max(0))
    return crff.snr_db(bits, crff.input_bin()), swings


def sweep(coefficients):
    """SNR and swings at each sweep amplitude."""
    results = [run(coefficients, amplitude) for amplitude in 10 ** (AMPLITUDES_DBFS / 20)]
    return np.array([snr for snr, _ in results]), [swings for _, swings in results]


def print_sweep(snrs, swings, table_ii_snrs):
    print("4. Amplitude sweep: SNR of Table I and of the two Table II loops of 3; max |x_i| (CT) of Table I")
    print(f"  {'dBFS':>5} {'ampl.':>6} {'Table I':>8}" + "".join(f"{name:>18}" for name in table_ii_snrs)
          + "   max |x_1| .. |x_6|")
    for k, dbfs in enumerate(AMPLITUDES_DBFS):
        others = "".join(f"{snrs_ii[k]:18.1f}" for snrs_ii in table_ii_snrs.values())
        print(f"  {dbfs:5.1f} {10 ** (dbfs / 20):6.3f} {snrs[k]:8.1f}{others}   "
              + " ".join(f"{s:.4g}" for s in swings[k][0]))
    print()


def print_factors(ours_a, ours_b, implied):
    print("5. Scaling factors f_i: ours (section II.D) against what the tables imply")
    print(row("integrator i", range(1, 7), "{:9d}"))
    print(row("ours, reading A", ours_a))
    print(row("tables, chain / chain_6", implied["chain_last_one"]))
    print(row("ratio", ours_a / implied["chain_last_one"]))
    print(row("ours, reading B", ours_b))
    print(row("tables, chain", implied["chain"]))
    print(row("ratio", ours_b / implied["chain"]))
    print()


def print_coefficients(scaled_a, scaled_b):
    print("6. Coefficients: ours / Table II")
    ours_a, ours_b = np.concatenate(scaled_a[:2]), np.concatenate(scaled_b[:2])
    paper = np.concatenate((crff.TABLE_II_GAINS, crff.TABLE_II_FEEDFORWARD))
    original = np.concatenate((crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD))
    print(f"  {'':<8}{'Table I':>9}{'ours A':>9}{'ours B':>9}{'Table II':>9}{'A/II':>8}{'B/II':>8}")
    for name, values in zip(NAMES, zip(original, ours_a, ours_b, paper)):
        print(f"  {name:<8}" + "".join(f"{v:9.4f}" for v in values)
              + f"{values[1] / values[3]:8.3f}{values[2] / values[3]:8.3f}")
    print(row("ours g'_j, reading A", scaled_a[2]))
    print(row("ours g'_j, reading B", scaled_b[2]))
    print()


def print_sanity(original, scaled, amplitude):
    print("7. Sanity of our scaling (reading A)")
    bits, traces = crff.simulate(*original, amplitude)
    scaled_bits, scaled_traces = crff.simulate(*scaled, amplitude)
    print(f"  bits that differ, scaled vs original loop: {int(np.sum(bits != scaled_bits))} of {len(bits)}")
    print(row("max |x_i| after scaling", np.abs(scaled_traces).max(0)))
    one_shot = np.abs(traces).max(0) / crff.SWING
    print(row("one-shot max|x_i|/0.6, original", one_shot))
    print()


def print_sensitivity(snrs, swings):
    print(f"8. Sensitivity: f_i = max|x_i|/{crff.SWING} over the SNR plateau (within {PLATEAU_DB} dB of the peak)")
    plateau = [k for k in range(len(snrs)) if snrs[k] >= snrs.max() - PLATEAU_DB]
    for k in plateau:
        ct, sampled = swings[k]
        print(row(f"{AMPLITUDES_DBFS[k]:5.1f} dBFS, CT", ct / crff.SWING))
        print(row(f"{AMPLITUDES_DBFS[k]:5.1f} dBFS, clock instants", sampled / crff.SWING))
    print()


def print_amplitude_jitter(original, amplitude):
    print(f"9. Same, at the chosen amplitude times 1 + k*{JITTER:g}, k = -{JITTER_STEPS}..{JITTER_STEPS} (CT)")
    factors = []
    for k in range(-JITTER_STEPS, JITTER_STEPS + 1):
        _, (ct, _) = run(original, amplitude * (1 + k * JITTER))
        factors.append(ct / crff.SWING)
        print(row(f"k = {k:+d}", factors[-1]))
    factors = np.array(factors)
    print(row("largest / smallest", factors.max(0) / factors.min(0)))
    print()


def main():
    feedback = crff.resonator_feedback(crff.TABLE_I_GAINS, crff.zero_angles())
    original = (crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD, feedback)
    implied = crff.implied_factors(crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD,
                                   crff.TABLE_II_GAINS, crff.TABLE_II_FEEDFORWARD)
    print_assumptions(feedback, crff.input_bin())
    print_zero_orders()
    print_implied(implied)
    sets = table_ii_sets(implied)
    print_table_ii_ntf(sets, implied)
    snrs, swings = sweep(original)
    print_sweep(snrs, swings, {name: sweep(coefficients)[0] for name, coefficients in sets.items()})
    amplitude = crff.best_amplitude(10 ** (AMPLITUDES_DBFS / 20), snrs)
    print(f"  chosen amplitude {amplitude:.4f} ({20 * np.log10(amplitude):.1f} dBFS), SNR {snrs.max():.1f} dB\n")
    factors_a, scaled_a = crff.scale_one_by_one(*original, amplitude)
    factors_b, scaled_b = crff.scale_one_by_one(*original, amplitude, scale_last=True)
    print_factors(factors_a, factors_b, implied)
    print_coefficients(scaled_a, scaled_b)
    print_sanity(original, scaled_a, amplitude)
    print_sensitivity(snrs, swings)
    print_amplitude_jitter(original, amplitude)


if __name__ == "__main__":
    main()
