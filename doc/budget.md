# Budget

CI has 75 minutes on 2 cores (150 core-minutes) for `.ci/run`. The table gives each run's wall and core
(user + system) seconds, measured with GNU time on this project's machine (8 cores), one run at a time and
one thread per process (the Makefile sets OMP_NUM_THREADS and OPENBLAS_NUM_THREADS to 1). Renew a row
whenever you change a bench, a cell or the study.

| run | kit | corners x samples | faults | wall s | core s | ngspice starts | extractions |
|---|---|---|---|---|---|---|---|
| `make pytest` (all Python tests, 491 passing and 30 expected failures; the structure cases build both kits' nine cells once in Magic) | both | — | — | 81.2 | 81.5 | 0 | 0 |
| `make study-check` (the whole study, both kits, compared with the committed files) | both | tt x 4 noise records | — | 37.2 | 37.2 | 0 | 0 |
| `make layout KIT=sky130` (Magic, 9 cells) | sky130 | — | — | 4.8 | 4.8 | 0 | 0 |
| `make layout KIT=sg13g2` (Magic, 9 cells) | sg13g2 | — | — | 4.2 | 4.2 | 0 | 0 |
| `make check-drc KIT=<kit>` (Magic's DRC reports, 9 cells) | each | — | — | 0.02 | 0.01 | 0 | 0 |
| `make check-structure KIT=sky130` (9 cells) | sky130 | — | — | 1.8 | 1.8 | 0 | 0 |
| `make check-structure KIT=sg13g2` (9 cells) | sg13g2 | — | — | 1.8 | 1.8 | 0 | 0 |
| `make lvs-klayout KIT=sg13g2` (the kit's deck, 9 cells) | sg13g2 | — | — | 28.6 | 28.6 | 0 | 0 |
| `signoff run signoff/primitives-sky130.toml` (drc, lvs and pex on 9 cells, capratio, mirror_ratio, tgate_ron and gate_logic at 4 corners, diffpair_offset at 4 corners x 40 samples, and 4 faults, one of them re-running the gate bench) | sky130 | 4 (4 x 40) | 4 | 18.0 | 80.3 | 180 | 9 |
| `signoff run signoff/primitives-sg13g2.toml` (the same) | sg13g2 | 4 (4 x 40) | 4 | 18.5 | 88.3 | 180 | 9 |
| `signoff run signoff/dsm2-sky130.toml` (nothing built: lock and pending rows) | sky130 | — | 0 | 0.5 | 1.2 | 0 | 0 |
| `signoff run signoff/dsm2-sg13g2.toml` (nothing built: lock and pending rows) | sg13g2 | — | 0 | 0.5 | 1.2 | 0 | 0 |

The ngspice starts count one session per corner and per mismatch sample. signoff runs them side by side on
the machine's cores, so on 2 cores the core seconds, not the wall, are what counts. The capratio bench is
one ngspice session per corner with four single-point AC analyses inside it. The pair's offset row runs
40 samples at each of the 4 corners, 160 of the 180 starts of each primitives run.

The sum is about 5.5 core-minutes. A whole `.ci/run` on a clean clone with an empty HOME took 203 s wall
and 334 core seconds on this machine; it adds the venv install (numpy, scipy, klayout and pytest from
PyPI).

The deletion draw (`tests/deletion_draw.py --seed 20261223 --per-kit 20`) is not in CI. It took about
11 minutes for 40 deletions, most of it in the 40 signoff drc and lvs runs, one at a time.

## The loop model's speed

`python3 -m study.benchmark` (study/benchmark.py), one run: 40 amplitudes x 16 896 cycles with noise,
vectorised loop 0.49 s against a plain per-sample loop 9.17 s on the same work, ratio 18.8, the same
bitstreams. A benchmark, not a timed test: the ratio moves with the machine.
