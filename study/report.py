"""Runs the whole coefficient study and writes design/<kit>/coefficients.toml and doc/study.md
(generated; `make study`). Every figure in the report names the command that made it."""
import io
import pathlib
import sys
from contextlib import redirect_stdout

import numpy as np

from model import kit as kitfacts
from model import finite_gain, kochan
from study import coefficients, crff_table, kochan_table

KITS = ("sky130", "sg13g2")
COMMAND = "make study"


# The derivation behind model/finite_gain.py, once for both kits
FINITE_GAIN_SECTION = [
    "## The integrator with a finite OTA gain",
    "",
    "While an integrator integrates, its input capacitors Cin (Cs1 on the first integrator, Cs2 and Cd2 on "
    "the second) and its integrating capacitor Ci meet at the summing node. With an OTA of gain A and output "
    "y, that node sits at -y/A. Before the phase, Cin brings the sampled charge Cin·u and Ci holds "
    "Ci·(1 + 1/A)·y[n-1]. After it, the node holds Cin·y[n]/A + Ci·(1 + 1/A)·y[n] = Ci·(1 + 1/T)·y[n], with "
    "the feedback factor β = Ci/(Ci + Cin) and the loop gain T = A·β. Charge is conserved, so",
    "",
    "```",
    "y[n] = p·y[n-1] + g·(Cin/Ci)·u[n]",
    "p = (1 + 1/A)/(1 + 1/T) = 1 - (Cin/Ci)·β/(1 + T)",
    "g = 1/(1 + 1/T)",
    "```",
    "",
    "The pole p is the integrator's leak and g scales every input branch of it. Both depend on T and on "
    "Cin/Ci only, so the study states the OTA's need as a loop gain T (model/finite_gain.py, "
    "`[ota] loop_gain_min` in design/<kit>/coefficients.toml).",
    "",
    "You size each integrator's OTA as A = T/β, with the β that the arrays' `capcc_beta` rows measure "
    "(`capcc_beta_int1`, `capcc_beta_int2`) and, once the OTA is in, the β of the integrator itself. The "
    "arrays' couplings and the OTA's input load the summing node, so the measured β lies below the ideal one "
    "and the OTA needs more gain than the figures at ideal β in the kit sections.",
    "",
]


def coefficient_section(r):
    s, q, c, f = r["scaled"], r["counts"], r["realised"], r["final"]
    a = r["assumed"]
    k = 10 ** (f["peak_input_dbfs"] / 20)
    margins = kochan.check_cifb(c.a1, c.c1, c.a2, k)
    out = [
        f"## {r['kit']}",
        "",
        f"VREF {r['vref']:g} V. Each integrator's array has its own unit (design/{r['kit']}/sizes.tcl), "
        f"{unit_text(r, 'capcc_int1', r['unit1_ff'])} for the first and {unit_text(r, 'capcc_int2', r['unit2_ff'])} "
        "for the second, by hand from the kit's densities. The first sampling array takes at least "
        f"{r['cs1_min']} of its units (in-band kT/C at most {coefficients.KTC_TARGET_DBFS:g} dBFS at 85 C and "
        "VREF - 10 %).",
        "",
        f"Integrator model (design/{r['kit']}/integrators.toml, assumed until measured): leak {a.leak:g}, "
        f"gain {a.gain:g}, output limits +-{a.limits_vref:g} VREF, no gain curve; noise: kT/C of every "
        "array (4kT/C per branch, both phases), OTA noise not yet in (pending).",
        "",
        "| step | a1 = b1 | c1 | a2 | notes |",
        "|---|---|---|---|---|",
        "| unscaled | 1 | 1 | 2 | NTF (1 - z^-1)^2, STF z^-2 |",
        f"| scaled | {s.a1:.5f} | {s.c1:.5f} | {s.a2:.5f} | f1 = {r['f1']:.4f}, f2 = {r['f2']:.4f} (k) |",
        f"| realised | {c.a1:.5f} | {c.c1:.5f} | {c.a2:.5f} | Cs1/Ci1 = {q.cs1}/{q.ci1}, "
        f"Cs2/Cd2/Ci2 = {q.cs2}/{q.cd2}/{q.ci2}; in-band NTF {r['ntf_error_db']:.3f} dB off |",
        "",
        "Scaling rounds (integrator, round, f): "
        + ", ".join(f"({i}, {n}, {x:.4f})" for i, n, x in r["log"])
        + f"; sweep ranges used, up to {', '.join(f'{p:g}' for p in r['scaling_ranges_dbfs'])} dBFS.",
        "",
        f"Realised loop at tt with noise (SNDR the mean over {coefficients.NOISE_RUNS} noise records per "
        "amplitude, fixed seed; swings the largest over them):",
        "",
        "| figure | value |",
        "|---|---|",
        f"| peak SNDR | {f['sndr_peak_db']:.1f} dB at {f['peak_at_dbfs']:g} dBFS |",
        f"| peak-SNDR input (highest within 1 dB of the maximum) | {f['peak_input_dbfs']:g} dBFS |",
        f"| DR | {f['dr_db']:.1f} dB |",
        f"| HD3 at {coefficients.HD3_INPUT_DBFS:g} dBFS | {f['hd3_dbc']:.1f} dBc |",
        f"| swing_model_vref up to the peak-SNDR input | {f['swing_model_vref']:.3f} "
        f"(x1 {f['swing1_vref']:.3f}, x2 {f['swing2_vref']:.3f}) |",
        "",
        f"Invariance: max |dNTF| {r['d_ntf_db']:.2e} dB and |dSTF| {r['d_stf_db']:.2e} dB between the "
        "unscaled set (k = 1) and the scaled set (k = f2) over 4001 frequencies; bitstreams of the two "
        f"loops without clipping or noise, over the scaling sweep, identical: {r['bitstreams_equal']}.",
        "",
        f"Linear-mode criterion on the realised set at K = {k:.3f} (the peak-SNDR input): "
        + ", ".join(f"{name} {m:+.3f}" for name, m in margins.items())
        + " (margins; > 0 passes; see the Kochan section for what each means).",
        "",
        *loop_gain_text(r),
        "Model predictions for the planted faults (reference for the transistor-level faults):",
        "",
        "| fault | peak SNDR over the sweep | largest swing |",
        "|---|---|---|",
    ]
    for name, fig in r["faults"].items():
        sndr = "latched (no SNDR)" if fig["sndr_peak_db"] == -np.inf else f"{fig['sndr_peak_db']:.1f} dB"
        out.append(f"| {name} | {sndr} | {fig['swing_vref']:.3f} VREF |")
    return out + [""]


def unit_text(r, array, unit_ff):
    w, l = r["units_um"][array]
    return f"{w:g} x {l:g} um ({unit_ff:.1f} fF)"


def loop_gain_text(r):
    """The loop gain T = A*beta that both integrators need, its table and the OTA gain it implies."""
    q, o = r["counts"], r["ota"]
    (cin1, ci1), (cin2, ci2) = coefficients.integrator_inputs(q)
    needs = coefficients.GAIN_NEEDS
    t = o["loop_gain_min"]
    return [
        "The OTA's loop gain from the model: the realised loop with both integrators at each trial loop gain "
        "T = A·β, each integrator's leak and gain set from T and its own Cin/Ci (the integrator with a finite "
        "OTA gain, below). Limits, offset and noise stay as assumed. "
        f"T = {t} is the smallest trial from which every trial meets peak SNDR >= {needs['sndr_peak_db']:g} dB "
        f"(the stretch row) and DR >= {needs['dr_db']:g} dB (10 dB over the dr row):",
        "",
        "| T | pole of integrator 1 | pole of integrator 2 | gain g | peak SNDR | DR |",
        "|---|---|---|---|---|---|",
        *[f"| {g} | {finite_gain.integrator_pole(cin1, ci1, g):.5f} | {finite_gain.integrator_pole(cin2, ci2, g):.5f} "
          f"| {finite_gain.integrator_gain(g):.4f} | {s:.1f} dB | {d:.1f} dB |" for g, s, d in r["gains"]],
        "",
        f"At the ideal feedback factors β1 = Ci1/(Ci1 + Cs1) = {q.ci1}/{q.ci1 + q.cs1} = {o['beta_int1_ideal']:.3f} "
        f"and β2 = Ci2/(Ci2 + Cs2 + Cd2) = {q.ci2}/{q.ci2 + q.cs2 + q.cd2} = {o['beta_int2_ideal']:.3f}, T = {t} "
        f"asks for A = {o['a_int1_at_ideal_beta']:.1f} ({20 * np.log10(o['a_int1_at_ideal_beta']):.1f} dB) from the "
        f"first integrator's OTA and A = {o['a_int2_at_ideal_beta']:.1f} "
        f"({20 * np.log10(o['a_int2_at_ideal_beta']):.1f} dB) from the second's.",
        "",
    ]


def captured(fn):
    buf = io.StringIO()
    with redirect_stdout(buf):
        fn()
    return buf.getvalue().rstrip().splitlines()


def report(results):
    lines = [
        "<!-- Generated by study/report.py (make study); do not edit by hand. -->",
        "# Coefficient study",
        "",
        f"Every figure below comes from `{COMMAND}` (study/report.py), which also writes "
        "design/<kit>/coefficients.toml. The loop model, scaling and spectrum rules are in model/; "
        "the method is section II of *Systematic Approach for Scaling Coefficients of Discrete-Time and "
        "Continuous-Time Sigma-Delta Modulators*; the criterion is section 3 of *Linear-Mode Operation of "
        "a High-Order Single-Bit Sigma-Delta Modulator*.",
        "",
    ]
    for r in results:
        lines += coefficient_section(r)
    lines += FINITE_GAIN_SECTION
    lines += ["## Kochan: Table 1 and the criterion", "", "```"] + captured(kochan_table.print_table) + ["```", ""]
    lines += ["The mapping of his gains onto our loop is written out in model/kochan.py.", ""]
    lines += ["## The scaling paper's CRFF tables", "", "```"] + captured(crff_table.main) + ["```", ""]
    return "\n".join(lines)


def main(out, kits=KITS):
    """Write every kit's coefficients.toml and doc/study.md under out (the repository, or a folder
    that `make study-check` compares with the committed files)."""
    # Read every kit's inputs before any work
    for kit in kits:
        coefficients.read_inputs(kit)
    results = []
    for kit in kits:
        print(f"study: {kit}", flush=True)
        r = coefficients.study(kit)
        path = out / "design" / kit / "coefficients.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        coefficients.write_toml(r, path)
        results.append(r)
    (out / "doc").mkdir(parents=True, exist_ok=True)
    (out / "doc" / "study.md").write_text(report(results))
    print(f"study: wrote {', '.join(f'design/{k}/coefficients.toml' for k in kits)}, doc/study.md under {out}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else kitfacts.ROOT)
    except (coefficients.StudyInputError, kitfacts.KitError) as error:
        sys.exit(f"study: FAIL: {error}")
