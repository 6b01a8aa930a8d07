"""The study's own rules: noise streams per row, the peak-SNDR input it fixes, a latched loop's figures."""
import numpy as np

from model.loop import UNSCALED, Coefficients, Integrator, Loop, simulate, sine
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
