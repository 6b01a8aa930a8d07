"""Finite OTA gain: the integrator's pole and gain from charge conservation, and refused inputs."""
import math

import numpy as np
import pytest

from model.finite_gain import feedback_factor, integrator_gain, integrator_pole, ota_gain


def integrate_by_charge(c_in, c_int, gain_a, y_old, u):
    """One integrating phase solved from the summing node's charge, the node at -y/A."""
    # Charge before: the sampled input on Cin, Ci's plate at the node held from the last phase
    before = c_in * u + c_int * (1 + 1 / gain_a) * y_old

    # Charge after, linear in y: Cin and Ci both end at the node voltage -y/A
    per_volt = c_in / gain_a + c_int * (1 + 1 / gain_a)
    return before / per_volt


@pytest.mark.parametrize("c_in, c_int, gain_a", [(5, 24, 200.0), (12 + 5, 24, 60.0), (6, 29, 1e4), (17, 23, 15.0)])
def test_pole_and_gain_match_charge_conservation(c_in, c_int, gain_a):
    print(f"finite gain: Cin {c_in}, Ci {c_int}, A {gain_a:g}")
    loop_gain = gain_a * feedback_factor(c_in, c_int)
    p, g = integrator_pole(c_in, c_int, loop_gain), integrator_gain(loop_gain)
    for y_old, u in [(0.3, 0.0), (0.0, 0.7), (-0.4, 0.25)]:
        y = integrate_by_charge(c_in, c_int, gain_a, y_old, u)
        assert y == pytest.approx(p * y_old + g * (c_in / c_int) * u, rel=1e-12, abs=1e-15)


def test_pole_is_one_plus_one_over_a_over_one_plus_one_over_t():
    beta = feedback_factor(17, 24)
    for gain_a in (30.0, 300.0):
        t = gain_a * beta
        assert integrator_pole(17, 24, t) == pytest.approx((1 + 1 / gain_a) / (1 + 1 / t), rel=1e-14)


def test_large_loop_gain_is_an_ideal_integrator():
    assert integrator_pole(5, 24, 1e9) == pytest.approx(1.0, abs=1e-9)
    assert integrator_gain(1e9) == pytest.approx(1.0, abs=1e-8)


def test_larger_input_capacitor_leaks_more_at_the_same_loop_gain():
    # Both orders: the second integrator's larger Cin/Ci gives the lower pole
    assert integrator_pole(17, 24, 50) < integrator_pole(5, 24, 50)
    assert integrator_pole(5, 24, 50) > integrator_pole(17, 24, 50)


def test_feedback_factor_and_ota_gain():
    assert feedback_factor(5, 24) == pytest.approx(24 / 29)
    assert ota_gain(40, 0.5) == pytest.approx(80.0)
    assert ota_gain(40, 1.0) == pytest.approx(40.0)


@pytest.mark.parametrize("bad", [0, 0.0, -1.0, math.nan, math.inf, True, "50", None])
def test_bad_loop_gain_is_refused(bad):
    with pytest.raises(ValueError, match="loop_gain"):
        integrator_gain(bad)
    with pytest.raises(ValueError, match="loop_gain"):
        integrator_pole(5, 24, bad)


@pytest.mark.parametrize("c_in, c_int, name", [(0, 24, "c_in"), (5, -1, "c_int"), (np.nan, 24, "c_in"),
                                               (5, "24", "c_int")])
def test_bad_capacitance_is_refused(c_in, c_int, name):
    with pytest.raises(ValueError, match=name):
        feedback_factor(c_in, c_int)


def test_beta_just_past_one_is_refused():
    assert ota_gain(40, 1.0) == 40.0
    with pytest.raises(ValueError, match="above 1"):
        ota_gain(40, 1.0 + 1e-9)
    with pytest.raises(ValueError, match="beta"):
        ota_gain(40, 0.0)
