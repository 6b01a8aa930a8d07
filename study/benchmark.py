"""Benchmark of the vectorised loop against a plain per-sample loop on the same work (not a timed test).
`python3 -m study.benchmark` prints both times and their ratio; doc/budget.md records one run."""
import time

import numpy as np

from model.loop import UNSCALED, Integrator, Loop, simulate, simulate_per_sample, sine

AMPLITUDES = 10 ** (np.arange(-100.0, 0.0, 2.5) / 20)  # 40 amplitudes, one record of 16384 each


def main():
    loop = Loop(UNSCALED, Integrator(noise_rms=1e-4), Integrator(noise_rms=1e-4))
    u = sine(AMPLITUDES)
    t0 = time.perf_counter()
    v = simulate(loop, u, seed=1)[0]
    t1 = time.perf_counter()
    rows = [simulate_per_sample(loop, row, seed=1, row_id=i) for i, row in enumerate(u)]
    t2 = time.perf_counter()
    same = all(np.array_equal(r, v[i]) for i, r in enumerate(rows))
    print(f"benchmark: {len(AMPLITUDES)} amplitudes x {u.shape[1]} cycles; vectorised {t1 - t0:.2f} s, "
          f"per-sample {t2 - t1:.2f} s, ratio {(t2 - t1) / (t1 - t0):.1f}; same bitstreams: {same}")


if __name__ == "__main__":
    main()
