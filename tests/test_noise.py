"""kT/C of the arrays: each integrator's noise follows its own array's unit."""
import pytest

from model.loop import Coefficients
from model.noise import integrator_noise, ktc_rms
from model.ratios import UnitCounts

COUNTS = UnitCounts(cs1=5, ci1=24, cs2=12, cd2=5, ci2=24)
COEF = COUNTS.coefficients()


def test_each_integrator_takes_its_own_unit():
    n1, n2 = integrator_noise(COEF, 53.8e-15, 43.4e-15, COUNTS, 1.8, 27.0)
    assert n1 == pytest.approx(COEF.b1 * ktc_rms(5 * 53.8e-15, 1.8, 27.0))
    assert n2 == pytest.approx((
        (COEF.c1 * ktc_rms(12 * 43.4e-15, 1.8, 27.0)) ** 2 + (COEF.a2 * ktc_rms(5 * 43.4e-15, 1.8, 27.0)) ** 2) ** 0.5)


def test_a_smaller_unit_is_noisier_in_its_own_integrator_only():
    # Both orders: the smaller unit on either array raises that integrator's noise alone
    big, small = 53.8e-15, 43.4e-15
    a1, a2 = integrator_noise(COEF, small, big, COUNTS, 1.8, 27.0)
    b1, b2 = integrator_noise(COEF, big, small, COUNTS, 1.8, 27.0)
    assert a1 > b1 and a2 < b2


def test_zero_unit_is_refused():
    with pytest.raises(ValueError):
        integrator_noise(Coefficients(0.2, 0.2, 0.5, 0.2), 53.8e-15, 0.0, COUNTS, 1.8, 27.0)
