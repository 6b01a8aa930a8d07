"""The study's own rules: noise streams per row, the peak-SNDR input it fixes, a latched loop's figures, the
loop gain it asks of the OTA."""
import numpy as np
import pytest

from model.loop import UNSCALED, Coefficients, Integrator, Loop, simulate, sine
from model.ratios import UnitCounts
from study import coefficients as study


def test_a_rows_noise_does_not_depend_on_the_rows_beside_it():
    loop = Loop(UNSCALED, Integrator(noise_rms=1e-3), Integrator(noise_rms=1e-3))
    both = simulate(loop, sine([0.1, 0.5]), seed=5, row_ids=[7, 9])[0]
    alone = simulate(loop, sine([0.5]), seed=5, row_ids=[9])[0]
    assert np.array_equal(both[1], alone[0])
    other = simulate(loop, sine([0.5]), seed=5, row_ids=[8])[0]
    assert not np.array_equal(other[0], alone[0])


def test_row_ids_are_the_same_for_a_prefix_of_the_sweep():
    full = study.row_ids(10, 2)
    part = study.row_ids(4, 2)
    assert set(part) <= set(full) and part[4] == 1000 and full[10] == 1000


def test_latched_loop_gives_failing_figures_not_a_crash():
    # Integrator 1 with its sign flipped: positive feedback, the loop latches.
    latched = Loop(Coefficients(0.21, 0.21, 0.5, 0.21), Integrator(sign=-1.0, limits=(-0.8, 0.8)),
                   Integrator(limits=(-0.8, 0.8)))
    sndr = study.sndr_or_latched(simulate(latched, sine([0.5]))[0])
    assert sndr[0] == -np.inf


def test_peak_input_is_the_highest_amplitude_within_1_db():
    sndr = np.full(len(study.SWEEP_DBFS), 10.0)
    i_max = int(np.argmin(np.abs(study.SWEEP_DBFS + 6)))
    i_near = int(np.argmin(np.abs(study.SWEEP_DBFS + 3)))
    sndr[i_max], sndr[i_near] = 80.0, 79.2
    from model import spectrum
    assert spectrum.peak_input_dbfs(study.SWEEP_DBFS, sndr) == -3.0
    sndr[i_near] = 78.9  # just past 1 dB: the peak input is the maximum's own amplitude
    assert spectrum.peak_input_dbfs(study.SWEEP_DBFS, sndr) == -6.0


def test_loop_gain_requirement_just_past_each_limit():
    needs = study.GAIN_NEEDS
    sndr, dr = needs["sndr_peak_db"], needs["dr_db"]
    assert study.loop_gain_requirement([(20, sndr, dr), (50, 90.0, 90.0)]) == 20
    assert study.loop_gain_requirement([(20, sndr - 0.01, dr), (50, 90.0, 90.0)]) == 50
    assert study.loop_gain_requirement([(20, sndr, dr - 0.01), (50, 90.0, 90.0)]) == 50


def test_loop_gain_requirement_is_the_least_in_either_order():
    rows = [(30, 77.0, 81.0), (40, 83.0, 83.0), (100, 84.0, 86.0)]
    assert study.loop_gain_requirement(rows) == 40
    assert study.loop_gain_requirement(list(reversed(rows))) == 40


def test_a_pass_below_a_failing_trial_is_not_taken():
    # 40 passes but 70 fails: the figures have not settled with T until 100
    rows = [(30, 77.0, 81.0), (40, 83.0, 83.0), (70, 83.0, 81.5), (100, 84.0, 86.0)]
    assert study.loop_gain_requirement(rows) == 100


def test_no_passing_loop_gain_fails():
    with pytest.raises(ValueError, match="no trial loop gain up to 1000"):
        study.loop_gain_requirement([(100, 84.0, 86.0), (1000, 84.0, 81.9)])


def test_each_integrator_takes_its_own_inputs_and_beta():
    counts = UnitCounts(cs1=5, ci1=24, cs2=12, cd2=5, ci2=24)
    assert study.integrator_inputs(counts) == ((5, 24), (17, 24))
    assert study.ideal_betas(counts) == pytest.approx((24 / 29, 24 / 41))
    a = study.Assumed(temperature_c=27.0, leak=0.999, gain=1.0, sign=1.0, offset=0.0, curve=(), limits_vref=0.8)
    first = study.with_loop_gain(a, 5, 24, 50)
    second = study.with_loop_gain(a, 17, 24, 50)
    assert first.leak == pytest.approx(1 - (5 / 24) * (24 / 29) / 51)
    assert second.leak == pytest.approx(1 - (17 / 24) * (24 / 41) / 51)
    assert first.gain == second.gain == pytest.approx(50 / 51)
    assert first.limits_vref == a.limits_vref and a.leak == 0.999
