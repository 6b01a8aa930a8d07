"""Tests of model/crff.py: the scaling rule, NTF and bitstream invariance, the greatest-picks, garbled input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import crff  # noqa: E402

SHORT = 2048  # clocks in the short runs
SHORT_BIN = SHORT // 4 + 3  # inside the band fs/4 +- fs/(4*OSR) = +- 8 bins
FEEDBACK = crff.resonator_feedback(crff.TABLE_I_GAINS, crff.zero_angles())
TABLE_I = (crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD, FEEDBACK)
FACTORS = np.array([3.0, 0.5, 2.0, 1.5, 7.0, 1.2])


def short_run(coefficients, amplitude=0.5):
    return crff.simulate(*coefficients, amplitude, SHORT_BIN, SHORT, 2)


def test_scale_hand_case():
    # Two integrators: A' = (1/2, 0.5*2/4), a' = (2*2, 1*4), g' = 0.3*f_2/f_0.
    gains, feedforward, feedback = crff.scale([1.0, 0.5], [2.0, 1.0], [0.3], [2.0, 4.0])
    assert np.allclose(gains, [0.5, 0.25])
    assert np.allclose(feedforward, [4.0, 4.0])
    assert np.allclose(feedback, [1.2])


def test_implied_factors_recover_known_factors():
    gains, feedforward, _ = crff.scale(*TABLE_I, FACTORS)
    implied = crff.implied_factors(crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD, gains, feedforward)
    assert np.allclose(implied["feedforward"], FACTORS)
    assert np.allclose(implied["chain"], FACTORS)
    assert np.allclose(implied["chain_last_one"], FACTORS / FACTORS[-1])


def test_scaling_keeps_ntf():
    zeros, poles = crff.ntf_roots(*TABLE_I)
    scaled_zeros, scaled_poles = crff.ntf_roots(*crff.scale(*TABLE_I, FACTORS))
    assert np.allclose(np.sort_complex(scaled_zeros), np.sort_complex(zeros))
    assert np.allclose(np.sort_complex(scaled_poles), np.sort_complex(poles))


def test_scaling_keeps_bitstream_and_divides_outputs():
    bits, traces = short_run(TABLE_I)
    scaled_bits, scaled_traces = short_run(crff.scale(*TABLE_I, FACTORS))
    assert np.array_equal(bits, scaled_bits)
    assert np.allclose(scaled_traces, traces / FACTORS)


def test_table_i_ntf_with_assumed_zeros():
    rows = crff.zero_order_check()
    peak, mismatch = rows["lower, centre, upper"]
    assert abs(peak - 1.5) < 2e-3 and mismatch < 1e-3
    assert all(other[1] > 10 * mismatch for name, other in rows.items() if name != "lower, centre, upper")


def test_scale_one_by_one_reaches_swing():
    factors, scaled = crff.scale_one_by_one(*TABLE_I, 0.5, tone_bin=SHORT_BIN, points=SHORT, substeps=2)
    _, traces = short_run(scaled)
    assert factors[-1] == 1.0
    assert np.allclose(np.abs(traces).max(0)[:-1], crff.SWING)


def test_scale_last_keeps_last_feedforward():
    factors, scaled = crff.scale_one_by_one(*TABLE_I, 0.5, scale_last=True, tone_bin=SHORT_BIN,
                                            points=SHORT, substeps=2)
    _, traces = short_run(scaled)
    assert scaled[1][-1] == pytest.approx(crff.TABLE_I_FEEDFORWARD[-1])
    assert np.allclose(np.abs(traces).max(0), crff.SWING)


@pytest.mark.parametrize("position", [0, 3, 6])
@pytest.mark.parametrize("order", [1, -1])
def test_scaling_factor_picks_largest_magnitude(position, order):
    trace = np.arange(1.0, 8.0)[::order] * 0.1
    trace[position] = -2.4  # the largest |x| is negative
    assert crff.scaling_factor(trace, 0.6) == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_amplitude_picks_greatest_snr(order):
    amplitudes, snrs = np.array([0.1, 0.3, 0.5, 0.7]), np.array([60.0, 70.0, 80.0, 75.0])
    assert crff.best_amplitude(amplitudes[::order], snrs[::order]) == 0.5


def test_overloaded_loop_refuses_to_scale():
    with pytest.raises(ValueError, match="overloaded"):
        crff.scale_one_by_one(*TABLE_I, 1.0, tone_bin=SHORT_BIN, points=SHORT, substeps=2)


@pytest.mark.parametrize("amplitude", [0.0, 1.0001, np.nan])
def test_amplitude_past_limits_raises(amplitude):
    with pytest.raises(ValueError):
        short_run(TABLE_I, amplitude)


def test_tone_past_band_edge_raises():
    edge = SHORT // (4 * crff.OSR)
    crff.simulate(*TABLE_I, 0.5, SHORT // 4 + edge - 1, SHORT, 1)
    with pytest.raises(ValueError):
        crff.simulate(*TABLE_I, 0.5, SHORT // 4 + edge, SHORT, 1)


@pytest.mark.parametrize("points, substeps", [(15, 1), (SHORT, 0), (SHORT, 1.5)])
def test_counts_past_limits_raise(points, substeps):
    with pytest.raises(ValueError):
        crff.simulate(*TABLE_I, 0.5, points // 4, points, substeps)


@pytest.mark.parametrize("gains, feedforward, feedback", [
    (crff.TABLE_I_GAINS[:5], crff.TABLE_I_FEEDFORWARD[:5], FEEDBACK),
    (crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD[:5], FEEDBACK),
    (crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD, FEEDBACK[:2]),
    (np.r_[np.nan, crff.TABLE_I_GAINS[1:]], crff.TABLE_I_FEEDFORWARD, FEEDBACK),
    (crff.TABLE_I_GAINS, crff.TABLE_I_FEEDFORWARD, np.r_[FEEDBACK[:2], np.inf]),
    (np.r_[0.0, crff.TABLE_I_GAINS[1:]], crff.TABLE_I_FEEDFORWARD, FEEDBACK),
])
def test_garbled_coefficients_raise(gains, feedforward, feedback):
    with pytest.raises(ValueError):
        crff.ntf_roots(gains, feedforward, feedback)


@pytest.mark.parametrize("factors", [FACTORS[:5], np.r_[FACTORS[:5], np.nan], np.r_[FACTORS[:5], 0.0]])
def test_garbled_factors_raise(factors):
    with pytest.raises(ValueError):
        crff.scale(*TABLE_I, factors)


@pytest.mark.parametrize("trace, swing", [([], 0.6), ([0.1, np.nan], 0.6), ([0.1, 0.2], 0.0), ([[0.1, 0.2]], 0.6)])
def test_garbled_swing_input_raises(trace, swing):
    with pytest.raises(ValueError):
        crff.scaling_factor(trace, swing)


@pytest.mark.parametrize("amplitudes, snrs", [([0.1, 0.2], [60.0]), ([], []), ([0.1, 0.2], [60.0, np.nan])])
def test_garbled_sweep_raises(amplitudes, snrs):
    with pytest.raises(ValueError):
        crff.best_amplitude(amplitudes, snrs)


def test_zero_feedforward_implies_nothing():
    feedforward = np.r_[0.0, crff.TABLE_I_FEEDFORWARD[1:]]
    with pytest.raises(ValueError):
        crff.implied_factors(crff.TABLE_I_GAINS, feedforward, crff.TABLE_II_GAINS, crff.TABLE_II_FEEDFORWARD)


@pytest.mark.parametrize("bits, tone_bin", [
    (np.ones(SHORT), SHORT // 4 + 6),  # window lobe past the band edge
    (np.r_[np.nan, np.ones(SHORT - 1)], SHORT_BIN),
    (np.ones(8), 2),
])
def test_garbled_bitstream_raises(bits, tone_bin):
    with pytest.raises(ValueError):
        crff.snr_db(bits, tone_bin)
