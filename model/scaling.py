"""Integrator scaling of the CIFB loop, per *Systematic Approach for Scaling Coefficients of Discrete-Time
and Continuous-Time Sigma-Delta Modulators*, sections II.A and II.D, and its invariance.

Scaling by f_i divides integrator i's gains by f_i and multiplies the gains that read its output by f_i.
For integrator 1: a1, b1 / f1 and c1 * f1. For integrator 2: c1, a2 / f2; the quantiser reads x2, and a
single-bit quantiser absorbs f2 as its gain (k = f2 in the linear model).
"""
import numpy as np

from model.loop import Coefficients, simulate, sine

SWING_TARGET = 0.6  # of VREF, the desired integrator output swing (plan, section 3)


def scale(coef, f1=1.0, f2=1.0):
    """Coefficients after scaling integrator 1 by f1 and integrator 2 by f2."""
    for f in (f1, f2):
        if not np.isfinite(f) or f <= 0:
            raise ValueError(f"scale: scaling factor must be positive and finite, got {f}")
    return Coefficients(a1=coef.a1 / f1, b1=coef.b1 / f1, c1=coef.c1 * f1 / f2, a2=coef.a2 / f2)


def max_swings(loop, amplitudes, seed=1, row_ids=None):
    """Largest |x1| and |x2| over every amplitude of the sweep (VREF units)."""
    if len(amplitudes) == 0:
        raise ValueError("max_swings: empty sweep")
    _, x1, x2 = simulate(loop, sine(amplitudes), seed=seed, row_ids=row_ids)
    return float(np.max(np.abs(x1))), float(np.max(np.abs(x2)))


def scaling_factor(swing, target=SWING_TARGET):
    """f_i = max |x_i| / target."""
    if not np.isfinite(swing) or swing <= 0:
        raise ValueError(f"scaling_factor: swing must be positive and finite, got {swing}")
    return swing / target


def scale_loop(build, coef, amplitudes, target=SWING_TARGET, seed=1, rounds=8, tolerance=0.01, row_ids=None):
    """Scale integrator 1, then 2 with 1 fixed (section II.D). build(coef, limited) gives the loop model
    for a set, with or without its integrators' output limits. A limit caps the swing it clips, so each
    integrator's first round reads its swing without limits; later rounds, with the limits in, scale it
    again until its f is within `tolerance` of 1 (at most `rounds` rounds). Returns (scaled
    coefficients, total f1, total f2, log of (integrator, round, f))."""
    f_total = [1.0, 1.0]
    log = []
    for i in (0, 1):
        for r in range(rounds):
            f = scaling_factor(max_swings(build(coef, r > 0), amplitudes, seed, row_ids)[i], target)
            log.append((i + 1, r + 1, f))
            coef = scale(coef, *((f, 1.0) if i == 0 else (1.0, f)))
            f_total[i] *= f
            if r > 0 and abs(f - 1.0) <= tolerance:
                break
        else:
            raise ValueError(f"scale_loop: integrator {i + 1} not within {tolerance:.0%} after {rounds} rounds")
    return coef, f_total[0], f_total[1], log


def ntf_stf_polys(coef, k=1.0):
    """Numerator and denominator polynomials in z (highest power first) of the linear model's NTF and
    STF with quantiser gain k: NTF = (z-1)^2 / D(z), STF = k*b1*c1 / D(z)."""
    den = np.array([1.0, k * coef.a2 - 2.0, 1.0 - k * coef.a2 + k * coef.a1 * coef.c1])
    return np.array([1.0, -2.0, 1.0]), np.array([k * coef.b1 * coef.c1]), den


def ntf_stf(coef, k, freqs):
    """Complex NTF and STF at frequencies given as fractions of fs."""
    z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float))
    num_n, num_s, den = ntf_stf_polys(coef, k)
    d = np.polyval(den, z)
    return np.polyval(num_n, z) / d, np.polyval(num_s, z) / d


def transfer_difference_db(coef_a, k_a, coef_b, k_b, freqs):
    """Largest |dB difference| of NTF and of STF between two sets over a frequency grid."""
    na, sa = ntf_stf(coef_a, k_a, freqs)
    nb, sb = ntf_stf(coef_b, k_b, freqs)
    db = lambda h: 20 * np.log10(np.abs(h))
    return float(np.max(np.abs(db(na) - db(nb)))), float(np.max(np.abs(db(sa) - db(sb))))


def poles(coef, k=1.0):
    """Poles of the linear model (roots of D(z))."""
    return np.roots(ntf_stf_polys(coef, k)[2])
