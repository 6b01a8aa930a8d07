"""kT/C noise of the switched-capacitor integrators, referred to each integrator's input per cycle."""
import numpy as np

from model.kit import BOLTZMANN


def ktc_rms(cap_f, vref, temperature_c):
    """Differential kT/C noise of a fully differential bottom-plate sampling branch, both phases:
    4kT/C, in VREF units."""
    if cap_f <= 0 or vref <= 0:
        raise ValueError("ktc_rms: capacitance and VREF must be positive")
    return float(np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / cap_f) / vref)


def integrator_noise(coef, unit1_f, unit2_f, counts, vref, temperature_c):
    """Per-cycle noise added to each integrator's input sum: integrator 1 samples input and DAC on one
    array of unit1_f units (b1 times the input-referred kT/C of Cs1), integrator 2 has two groups of
    unit2_f units (c1 and a2 branches)."""
    n1 = coef.b1 * ktc_rms(counts.cs1 * unit1_f, vref, temperature_c)
    n2 = np.hypot(coef.c1 * ktc_rms(counts.cs2 * unit2_f, vref, temperature_c),
                  coef.a2 * ktc_rms(counts.cd2 * unit2_f, vref, temperature_c))
    return n1, float(n2)


def min_sampling_units(unit_f, vref, temperature_c, noise_dbfs, osr=128):
    """Fewest sampling units whose in-band kT/C noise, input-referred, stays at or under noise_dbfs."""
    for n in range(1, 65):
        in_band = ktc_rms(n * unit_f, vref, temperature_c) ** 2 / osr
        if 10 * np.log10(in_band / 0.5) <= noise_dbfs:
            return n
    raise ValueError("min_sampling_units: no array up to 64 units meets the noise target")
