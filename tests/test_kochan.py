"""Tests of model/kochan.py: inequalities (5) and (7) of the linear-mode paper at their limits, his
Table 1, the CIFB mapping and bad inputs."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import kochan  # noqa: E402
from study import kochan_table  # noqa: E402

HAIR = 1e-9
K_CASES = (0.0, 0.5, 0.7, 0.9)


@pytest.mark.parametrize("K", K_CASES)
@pytest.mark.parametrize("m", (1, 2, 3))
def test_5_just_under_passes_just_over_fails(K, m):
    inner = [g * (1 - 1e-6) for g in kochan.design_table(m + 1, K)[:m - 1]]  # clear of their bounds
    g_m = kochan.linear_mode_bound(K) / kochan.lhs_5(inner + [1.0], m)  # (5) for m with equality
    under = inner + [g_m * (1 - HAIR), 0.4]
    over = inner + [g_m * (1 + HAIR), 0.4]
    assert kochan.check_5(under, K)["pass"]
    assert not kochan.check_5(over, K)["pass"]
    assert kochan.check_5(over, K)["margins"][m - 1] < 0 < kochan.check_5(under, K)["margins"][m - 1]


def test_7_tau_n_just_above_and_below_2T():
    period = 10e-6
    assert kochan.check_7(period / (2 * period * (1 + HAIR)))["pass"]      # tau_n a hair above 2T
    assert not kochan.check_7(period / (2 * period * (1 - HAIR)))["pass"]  # a hair below
    assert not kochan.check_7(0.5)["pass"]                                 # (7) is strict


def test_5_first_line_is_the_plain_bound():
    assert kochan.lhs_5([0.2, 0.3], 1) == 0.2
    assert kochan.lhs_5([0.2, 0.3], 2) == pytest.approx(0.3 + 0.2 * 0.3 / 2)
    assert kochan.linear_mode_bound(0.5) == pytest.approx(1 / 3)


def test_design_table_first_entry_exact():
    g = kochan.design_table(6, 2.5 / 5.0)
    assert g[0] == pytest.approx(1 / 3, rel=1e-15)
    assert kochan.same_to_digits(3.33e4, kochan.per_second(g, 10e-6)[0])
    assert g[-1] == 0.5


def test_table_1_reproduces_and_an_altered_entry_is_flagged():
    assert all(row["reproduces"] for _, _, row in kochan_table.table_rows())
    altered = list(kochan_table.TABLE_1[2.5])
    altered[2] = 2.87e4
    flags = [row["reproduces"] for row in kochan.compare_table(altered, kochan_table.recomputed(2.5))]
    assert flags == [True, True, False, True, True, True]


def test_separate_weights_reduce_to_5_and_discrete_time_is_stricter():
    K, g1, g2 = 0.5, 0.25, 0.3
    headroom_5 = (1 + K) * (kochan.linear_mode_bound(K) - kochan.lhs_5([g1, g2], 2))
    assert 1 - kochan.x2_peak_ct(g1, g1, g2, g2, K) == pytest.approx(headroom_5)
    assert kochan.x2_peak_dt(g1, g1, g2, g2, K) > kochan.x2_peak_ct(g1, g1, g2, g2, K)


def test_check_cifb_example_set():
    margins = kochan.check_cifb(0.25, 0.5, 0.5, 0.5)
    assert margins["x1"] == pytest.approx(1 - (0.5 + 0.25 * 1.5))
    assert margins["x2_dt"] == pytest.approx(1 - (0.5 + 0.5 * 0.875 + 0.5))
    assert margins["last_gain_7"] == 0.0
    with pytest.raises(ValueError):
        kochan.check_cifb(0.25, 0.5, 0.5, 0.5, b1=0.3)  # his integrator 1 needs b1 = a1


@pytest.mark.parametrize("K", (1.0, 1.5, -0.1, math.nan, None, "half"))
def test_bad_K_raises(K):
    with pytest.raises(ValueError):
        kochan.linear_mode_bound(K)
    with pytest.raises(ValueError):
        kochan.design_table(4, K)


@pytest.mark.parametrize("gains", ([0.2, math.nan], [0.2, -0.1], [0.2, 0.0], [0.2, "x"], "0.2", None))
def test_bad_gains_raise(gains):
    with pytest.raises(ValueError):
        kochan.check_5(gains, 0.5)


@pytest.mark.parametrize("bad", (math.nan, -0.5, None))
def test_bad_gain_n_and_cifb_raise(bad):
    with pytest.raises(ValueError):
        kochan.check_7(bad)
    with pytest.raises(ValueError):
        kochan.check_cifb(0.25, bad, 0.5, 0.5)


@pytest.mark.parametrize("n", (1, 0, 2.0, None))
def test_order_below_2_raises(n):
    with pytest.raises(ValueError):
        kochan.design_table(n, 0.5)
    with pytest.raises(ValueError):
        kochan.check_5([0.2], 0.5)


def test_m_out_of_range_and_table_length_mismatch_raise():
    with pytest.raises(ValueError):
        kochan.lhs_5([0.2, 0.3], 3)
    with pytest.raises(ValueError):
        kochan.compare_table([3.33e4], [1.0, 2.0])
