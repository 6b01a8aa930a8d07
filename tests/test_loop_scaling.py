"""The behavioural loop, integrator scaling and its invariance (review finding O3)."""
import numpy as np
import pytest

from model.loop import UNSCALED, Coefficients, Integrator, Loop, simulate, simulate_per_sample, sine
from model.scaling import (max_swings, ntf_stf_polys, poles, scale, scale_loop, scaling_factor,
                           transfer_difference_db)

AMPS = 10 ** (np.array([-40.0, -12.0, -6.0, -3.0]) / 20)


def test_unscaled_set_is_the_textbook_loop():
    num, _, den = ntf_stf_polys(UNSCALED, k=1.0)
    assert np.allclose(den, [1, 0, 0])  # NTF = (1 - z^-1)^2, STF = z^-2
    assert np.allclose(num, [1, -2, 1])


def test_vector_loop_equals_the_per_sample_loop():
    loop = Loop(UNSCALED, Integrator(noise_rms=1e-3), Integrator(noise_rms=1e-3))
    u = sine([0.5])
    assert np.array_equal(simulate(loop, u, seed=3)[0][0], simulate_per_sample(loop, u[0], seed=3))


def test_scaling_keeps_ntf_and_stf_with_quantiser_gain_f2():
    scaled = scale(UNSCALED, 4.7, 7.5)
    freqs = np.linspace(1e-5, 0.5, 2001)
    dn, ds = transfer_difference_db(UNSCALED, 1.0, scaled, 7.5, freqs)
    assert dn <= 1e-6 and ds <= 1e-6
    assert np.allclose(np.sort_complex(poles(UNSCALED, 1.0)), np.sort_complex(poles(scaled, 7.5)))


def test_scaled_set_with_unit_quantiser_gain_moves_the_poles():
    # The review's failing case O3: a1 = b1 = 0.223, c1 = 0.67, a2 = 0.30 read with k = 1.
    bad = Coefficients(0.223, 0.223, 0.67, 0.30)
    p = poles(bad, 1.0)
    assert np.allclose(sorted(p.real), [0.85, 0.85], atol=0.005)
    assert np.allclose(sorted(np.abs(p.imag)), [0.356, 0.356], atol=0.005)
    dn, _ = transfer_difference_db(UNSCALED, 1.0, bad, 1.0, np.linspace(1e-5, 0.5 / 128, 200))
    assert dn > 10


def test_scaled_and_unscaled_loops_give_the_same_bitstream_without_clipping():
    coef, f1, f2, _ = scale_loop(lambda c, limited: Loop(c), UNSCALED, AMPS)
    scaled_loop = Loop(coef)
    assert f1 > 1 and f2 > 1
    v0 = simulate(Loop(UNSCALED), sine(AMPS))[0]
    v1 = simulate(scaled_loop, sine(AMPS))[0]
    assert np.array_equal(v0, v1)


def test_scaling_brings_each_swing_to_the_target():
    coef, _, _, _ = scale_loop(lambda c, limited: Loop(c), UNSCALED, AMPS)
    scaled_loop = Loop(coef)
    s1, s2 = max_swings(scaled_loop, AMPS)
    assert s1 == pytest.approx(0.6, rel=0.01) and s2 == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_swing_is_the_largest_over_the_sweep_in_either_order(order):
    # Two amplitudes with unequal swings: a first-row or last-row pick misses in one of the orders
    small, large = 0.1, 0.7
    alone = {a: max_swings(Loop(UNSCALED), [a]) for a in (small, large)}
    assert alone[small][0] < alone[large][0] and alone[small][1] < alone[large][1]
    assert max_swings(Loop(UNSCALED), [small, large][::order]) == alone[large]


def test_scaling_with_limits_reaches_the_target_and_fails_when_it_cannot():
    def build(c, limited):
        lim = (-0.7, 0.7) if limited else (-np.inf, np.inf)
        return Loop(c, Integrator(limits=lim), Integrator(limits=lim))
    coef, _, _, _ = scale_loop(build, UNSCALED, AMPS)
    assert max(max_swings(build(coef, True), AMPS)) <= 0.6 * 1.01
    with pytest.raises(ValueError):
        scale_loop(build, UNSCALED, AMPS, target=0.9)  # a target above the limit is never reached


def test_clipping_limits_change_the_bitstream():
    clipped = Loop(UNSCALED, Integrator(limits=(-0.5, 0.5)), Integrator(limits=(-0.5, 0.5)))
    assert not np.array_equal(simulate(clipped, sine(AMPS))[0], simulate(Loop(UNSCALED), sine(AMPS))[0])


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan, np.inf])
def test_bad_scaling_factors_raise(bad):
    with pytest.raises(ValueError):
        scale(UNSCALED, bad, 1.0)
    with pytest.raises(ValueError):
        scaling_factor(bad)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        simulate(Loop(UNSCALED), np.array([[0.1, np.nan] * 600]))
    with pytest.raises(ValueError):
        simulate(Loop(UNSCALED), np.zeros(1000))
    with pytest.raises(ValueError):
        max_swings(Loop(UNSCALED), [])
