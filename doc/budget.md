# Budget

CI has 75 minutes on 2 cores (150 core-minutes) for `.ci/run`. The table gives each run's wall and core
(user + system) seconds, measured with GNU time on this project's machine (8 cores), one run at a time and
one thread per process (the Makefile sets OMP_NUM_THREADS and OPENBLAS_NUM_THREADS to 1). Renew a row
whenever you change a bench, a cell or the study.

| run | kit | corners x samples | faults | wall s | core s | ngspice starts | extractions |
|---|---|---|---|---|---|---|---|
| `make pytest` (all Python tests, about 1 240 cases, 31 of them expected failures; the structure cases build both kits' cells once in Magic) | both | — | — | 233.3 | 233.0 | many short ones on stand-in cells | 0 |
| `make study-check` (the whole study, both kits, with its ten trial loop gains, compared with the committed files) | both | tt x 4 noise records | — | 58.7 | 58.6 | 0 | 0 |
| `make schematics-check` (the OTA's, the CMFB's and the top-plate switch's netlists on both kits against their xschem schematics) | both | — | — | 0.7 | 0.8 | 0 | 0 |
| `make benches-check` (the 17 decks against their xschem bench schematics, both kits) | both | — | — | 2.8 | 2.8 | 0 | 0 |
| `make layout KIT=sky130` (Magic, 13 cells) | sky130 | — | — | 10.7 | 10.7 | 0 | 0 |
| `make layout KIT=sg13g2` (Magic, 13 cells) | sg13g2 | — | — | 8.5 | 8.4 | 0 | 0 |
| `make check-drc KIT=<kit>` (Magic's DRC reports, 13 cells) | each | — | — | 0.02 | 0.01 | 0 | 0 |
| `make check-structure KIT=sky130` (13 cells) | sky130 | — | — | 4.3 | 4.2 | 0 | 0 |
| `make check-structure KIT=sg13g2` (13 cells) | sg13g2 | — | — | 4.0 | 4.0 | 0 | 0 |
| `make lvs-klayout KIT=sg13g2` (the kit's deck, 13 cells) | sg13g2 | — | — | 54.3 | 54.3 | 0 | 0 |
| `signoff run signoff/primitives-sky130.toml` (drc, lvs and pex on 11 cells, capratio, capratio2, capbeta, capbeta2, mirror_ratio, tgate_ron, switch_top_ron and gate_logic at 4 corners, diffpair_offset at 4 corners x 40 samples, and 4 faults, one of them re-running the gate bench; commit db1b66a) | sky130 | 4 (4 x 40) | 4 | 42.6 | 190.6 | 192 | 11 |
| `signoff run signoff/primitives-sg13g2.toml` (the same) | sg13g2 | 4 (4 x 40) | 4 | 26.9 | 118.4 | 196 | 11 |
| `signoff run signoff/dsm2-sky130.toml` (drc, lvs and pex on ota_fc, cmfb_sc, capcc_int1, switch_top and tgate_sw; ota_op, ota_loop, ota_noise, ota_settle, cmfb, cmfb_start and switch_cap at the 7 locked corners, ota_offset at 4 corners x 40 samples; commit db1b66a) | sky130 | 7 (4 x 40) | 0 | 238.0 | 1641.1 | 209 | 5 |
| `signoff run signoff/dsm2-sg13g2.toml` (drc, lvs and pex on the provisional ota_fc and cmfb_sc; the locked rows pending) | sg13g2 | — | 0 | 5.9 | 14.2 | 0 | 2 |

Not in CI, run by hand while designing:

| run | kit | corners x samples | faults | wall s | core s | ngspice starts | extractions |
|---|---|---|---|---|---|---|---|
| `make ota-checks KIT=sky130` (ota_op, ota_loop and ota_noise by signoff sim on the schematic, then its own noise, supply, admittance and array decks) | sky130 | tt | — | 7.4 | 7.3 | not counted | 0 |
| `make settle-check KIT=sky130` (three decks of its own on the schematic) | sky130 | tt | — | 27.4 | 27.3 | 3 | 0 |
| `make cmfb-start-check KIT=sky130` (cmfb_start by signoff sim, extracted, then a ramp deck of its own) | sky130 | tt | — | 92.8 | 92.8 | 2 | not counted |
| `make ota-plots KIT=sky130` (ota_loop at tt and ota_settle at ff_hot by signoff sim, extracted, then both again with their waveforms written) | sky130 | tt, ff_hot | — | 65.1 | 64.8 | 4 | not counted |

The ngspice starts count one session per corner and per mismatch sample. signoff runs them side by side on
the machine's cores, so on 2 cores the core seconds, not the wall, are what counts. Each array bench is one
ngspice session per corner with its single-point AC analyses inside it. The pair's offset row runs 40
samples at each of the 4 corners, 160 of the 196 starts of each primitives run, and the OTA's offset row
160 of the 209 starts of the SKY130 modulator run. The OTA's benches run once per corner; ota_settle, cmfb
and cmfb_start are transients of 13, 24 and 4 x 40 clock cycles with the drawn CMFB. cmfb_start costs
about 0.7 s a cycle for one OTA, its CMFB and the first array, extracted, so the planning figure of 0.2 to
0.4 s a cycle for the whole modulator is likely low; step 7 measures it.

A whole `.ci/run` on a clean clone of commit 6ceee53 with an empty HOME took 948 s wall and 2 960 core
seconds on this machine, about 49 core-minutes of the 150; it adds the venv install (numpy, scipy, klayout,
matplotlib and pytest from PyPI). The runs in the table were measured one at a time before it, except
`make pytest`, which shared the machine with other runs.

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
| two `ota_fc`, measured 5 517 and 7 025 a cell | 8 000 | 8 000 | 3 000 | 2 800 |
| two `cmfb_sc`, measured 3 924 and 3 616 a cell | 4 000 | 4 000 | 800 | 700 |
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

The OTA and the CMFB are now drawn, and both are over their shares. Their figures are `ota_fc.area_um2`
and `cmfb_sc.area_um2` of `signoff run signoff/dsm2-<kit>.toml`. Two OTAs and two CMFBs take 18 882 um^2
on SKY130 and 21 282 um^2 on SG13G2 against the 12 000 their shares allow. With the arrays that is 42 043 and
44 984 um^2, which leaves 17 957 and 15 016 um^2 of the specification's 60 000 for the switches, the latch,
the clock and the wiring, whose shares add up to 24 000. The plan holds only if those blocks come in about a
quarter under their shares on SKY130 and more than a third under on SG13G2, or if the OTA and the CMFB are
redrawn smaller (`signoff/pending` rows `area:ota_fc` and `area:cmfb_sc`, `doc/ota.md`).

## The loop model's speed

`python3 -m study.benchmark` (study/benchmark.py), one run: 40 amplitudes x 16 896 cycles with noise,
vectorised loop 0.49 s against a plain per-sample loop 9.17 s on the same work, ratio 18.8, the same
bitstreams. A benchmark, not a timed test: the ratio moves with the machine.
