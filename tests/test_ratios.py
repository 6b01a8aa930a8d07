"""Capacitor unit counts for the scaled coefficients (2 % per coefficient, 0.1 dB in-band NTF)."""
import pytest

from model.loop import Coefficients
from model.ratios import UnitCounts, in_band_ntf_error_db, realise, relative_error

SCALED = Coefficients(0.2111, 0.2111, 0.6329, 0.2672)


def test_realised_set_meets_both_tolerances():
    counts, err = realise(SCALED, 7.48, cs1_min=2)
    c = counts.coefficients()
    for name in ("a1", "b1", "c1", "a2"):
        assert relative_error(getattr(c, name), getattr(SCALED, name)) <= 0.02
    assert err <= 0.1
    assert counts.cs1 >= 2


def test_minimum_sampling_array_is_kept():
    counts, _ = realise(SCALED, 7.48, cs1_min=7)
    assert counts.cs1 >= 7


def test_ntf_error_just_past_the_limit_is_seen():
    # a1 and c1 each 1.2 % high: in band the NTF scales with 1/(a1 c1), about 0.21 dB.
    off = Coefficients(SCALED.a1 * 1.012, SCALED.b1 * 1.012, SCALED.c1 * 1.012, SCALED.a2)
    assert in_band_ntf_error_db(SCALED, off, 7.48) > 0.1
    near = Coefficients(SCALED.a1 * 1.005, SCALED.b1 * 1.005, SCALED.c1, SCALED.a2)
    assert in_band_ntf_error_db(SCALED, near, 7.48) < 0.1


def test_unequal_input_and_dac_gains_raise():
    with pytest.raises(ValueError):
        realise(Coefficients(0.2, 0.3, 0.6, 0.3), 7.0, 1)


def test_unrealisable_set_raises():
    with pytest.raises(ValueError):
        realise(Coefficients(1e-4, 1e-4, 0.6, 0.3), 7.0, 1)


def test_counts_give_their_coefficients():
    c = UnitCounts(4, 19, 12, 5, 19).coefficients()
    assert (c.a1, c.c1, c.a2) == pytest.approx((4 / 19, 12 / 19, 5 / 19))
