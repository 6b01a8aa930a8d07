"""Finite OTA gain in a bottom-plate switched-capacitor integrator.

While the integrator integrates, its input capacitors Cin and its integrating capacitor Ci meet at the
summing node, which sits at -y/A for an OTA of gain A and output y. Charge conservation at that node gives

    y[n] = p*y[n-1] + g*(Cin/Ci)*u[n]
    p = 1 - (Cin/Ci)*beta/(1 + T),   g = 1/(1 + 1/T),   beta = Ci/(Ci + Cin),   T = A*beta

so the loop gain T, not A alone, sets the integrator's pole and gain (doc/study.md).
"""
import math


def check_positive(name, value):
    """A capacitance or gain that must be a finite number above 0."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} is {value!r}, not a finite number above 0")
    return float(value)


def feedback_factor(c_in, c_int):
    """beta = Ci/(Ci + Cin) of the integrating phase, with no parasitic at the summing node."""
    c_in, c_int = check_positive("c_in", c_in), check_positive("c_int", c_int)
    return c_int / (c_int + c_in)


def integrator_pole(c_in, c_int, loop_gain):
    """p = 1 - (Cin/Ci)*beta/(1 + T): the integrator's leak with loop gain T."""
    loop_gain = check_positive("loop_gain", loop_gain)
    beta = feedback_factor(c_in, c_int)
    return 1.0 - (c_in / c_int) * beta / (1.0 + loop_gain)


def integrator_gain(loop_gain):
    """g = 1/(1 + 1/T): the factor on every input branch of the integrator with loop gain T."""
    return 1.0 / (1.0 + 1.0 / check_positive("loop_gain", loop_gain))


def ota_gain(loop_gain, beta):
    """A = T/beta: the OTA gain that gives loop gain T at feedback factor beta."""
    beta = check_positive("beta", beta)
    if beta > 1:
        raise ValueError(f"beta is {beta!r}, above 1")
    return check_positive("loop_gain", loop_gain) / beta
