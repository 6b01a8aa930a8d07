# Budget

CI has 75 minutes on 2 cores (150 core-minutes) for `.ci/run`. The table gives each run's wall and core
(user + system) seconds, measured with GNU time on this project's machine (8 cores), one run at a time and
one thread per process (the Makefile sets OMP_NUM_THREADS and OPENBLAS_NUM_THREADS to 1). Renew a row
whenever you change a bench, a cell or the study.

| run | kit | corners x samples | faults | wall s | core s | ngspice starts | extractions |
|---|---|---|---|---|---|---|---|
| `make pytest` (all Python tests, 680 passing and 30 expected failures; the structure cases build both kits' ten cells once in Magic) | both | — | — | 108.8 | 109.5 | 0 | 0 |
| `make study-check` (the whole study, both kits, with its ten trial loop gains, compared with the committed files) | both | tt x 4 noise records | — | 58.7 | 58.6 | 0 | 0 |
| `make layout KIT=sky130` (Magic, 10 cells) | sky130 | — | — | 8.3 | 8.3 | 0 | 0 |
| `make layout KIT=sg13g2` (Magic, 10 cells) | sg13g2 | — | — | 5.8 | 5.8 | 0 | 0 |
| `make check-drc KIT=<kit>` (Magic's DRC reports, 10 cells) | each | — | — | 0.02 | 0.01 | 0 | 0 |
| `make check-structure KIT=sky130` (10 cells) | sky130 | — | — | 2.7 | 2.7 | 0 | 0 |
| `make check-structure KIT=sg13g2` (10 cells) | sg13g2 | — | — | 2.8 | 2.8 | 0 | 0 |
| `make lvs-klayout KIT=sg13g2` (the kit's deck, 10 cells) | sg13g2 | — | — | 39.8 | 39.8 | 0 | 0 |
| `signoff run signoff/primitives-sky130.toml` (drc, lvs and pex on 10 cells, capratio, capratio2, capbeta, capbeta2, mirror_ratio, tgate_ron and gate_logic at 4 corners, diffpair_offset at 4 corners x 40 samples, and 4 faults, one of them re-running the gate bench) | sky130 | 4 (4 x 40) | 4 | 21.4 | 93.0 | 192 | 10 |
| `signoff run signoff/primitives-sg13g2.toml` (the same) | sg13g2 | 4 (4 x 40) | 4 | 24.4 | 113.6 | 192 | 10 |
| `signoff run signoff/dsm2-sky130.toml` (nothing built: lock and pending rows) | sky130 | — | 0 | 0.5 | 1.2 | 0 | 0 |
| `signoff run signoff/dsm2-sg13g2.toml` (nothing built: lock and pending rows) | sg13g2 | — | 0 | 0.5 | 1.2 | 0 | 0 |

The ngspice starts count one session per corner and per mismatch sample. signoff runs them side by side on
the machine's cores, so on 2 cores the core seconds, not the wall, are what counts. Each array bench is one
ngspice session per corner with its single-point AC analyses inside it. The pair's offset row runs 40
samples at each of the 4 corners, 160 of the 192 starts of each primitives run.

The sum is about 7.3 core-minutes. A whole `.ci/run` on a clean clone of dce2ba8 with an empty HOME took
283 s wall and 477 core seconds on this machine; it adds the venv install (numpy, scipy, klayout and pytest
from PyPI).

The deletion draw (`tests/deletion_draw.py --seed 20261223 --per-kit 20`) is not in CI. It took about
11 minutes for 40 deletions, most of it in the 40 signoff drc and lvs runs, one at a time.

## Area plan

The specification's core area row is at most 60 000 um^2 a kit, and the plan aims at 30 000 um^2. The two
capacitor arrays together may take at most 24 000 um^2 a kit. The arrays' figures below are the bounding
boxes of the signed-off test cells, guard ring included, from `signoff run signoff/primitives-<kit>.toml`
(figures `capcc_int1.area_um2` and `capcc_int2.area_um2`). The other blocks are not drawn yet, so their
shares are plans. A cell that outgrows its share is redrawn before the top cell is placed.

| block | SKY130 share | SG13G2 share | SKY130 aim | SG13G2 aim |
|---|---|---|---|---|
| `capcc_int1`, measured | 9 772 | 10 629 | 9 772 | 10 629 |
| `capcc_int2`, measured | 13 389 | 13 073 | 13 389 | 13 073 |
| both arrays (at most 24 000) | 23 161 | 23 702 | 23 161 | 23 702 |
| two `ota_fc` | 8 000 | 8 000 | 3 000 | 2 800 |
| two `cmfb_sc` | 4 000 | 4 000 | 800 | 700 |
| the integrators' switches, about 26 | 8 000 | 8 000 | 1 500 | 1 400 |
| `latch_sa`, `sr_latch` and the DAC drivers | 2 000 | 2 000 | 500 | 450 |
| `clkgen` | 2 000 | 2 000 | 500 | 450 |
| wiring, supply rings and pins | 12 000 | 12 000 | 539 | 498 |
| total | 59 161 | 59 702 | 30 000 | 30 000 |

The shares hold to the specification's row with about a fifth of the core left for wiring. The aim is tight:
with the arrays measured, 6 839 um^2 (SKY130) and 6 298 um^2 (SG13G2) remain for everything else. The test
cells of the library's transistor primitives take 165 to 1 310 um^2 each with their own guard rings, so the
aim holds only if the OTAs, switches and logic share rings and the wiring runs over the cells. The OTA issues
measure their cells against the aim's shares, and the share columns stay the limit.

## The loop model's speed

`python3 -m study.benchmark` (study/benchmark.py), one run: 40 amplitudes x 16 896 cycles with noise,
vectorised loop 0.49 s against a plain per-sample loop 9.17 s on the same work, ratio 18.8, the same
bitstreams. A benchmark, not a timed test: the ratio moves with the machine.
