# Budget

CI budget: `.ci/run` within 75 minutes on 2 cores (150 core-minutes). Measured here on an 8-core machine,
one run at a time, wall and core (user + system) seconds, with GNU time; renewed by every issue that
changes a bench or a cell.

| run | kit | corners x samples | faults | wall s | core s | ngspice starts | extractions |
|---|---|---|---|---|---|---|---|
| `make build/sky130/gds/capcc_int1.gds` (Magic) | sky130 | — | — | 0.7 | 0.7 | 0 | 0 |
| `make build/sky130/gds/guardring_nfet.gds` (Magic) | sky130 | — | — | 0.6 | 0.6 | 0 | 0 |
| `signoff extract ... capcc_int1` (Magic extraction, "c") | sky130 | — | — | 1.3 | 2.0 | 0 | 1 |
| `signoff extract ... guardring_nfet` | sky130 | — | — | 0.9 | 1.6 | 0 | 1 |
| `make check-structure KIT=sky130` (2 cells) | sky130 | — | — | 0.4 | 0.4 | 0 | 0 |
| `make pytest` (30 cases) | — | — | — | 5.0 | 5.0 | 0 | 0 |
| `signoff run signoff/primitives-sky130.toml` (drc, lvs, pex, capratio bench, 2 faults) | sky130 | 3 x 1 | 2 | 7.4 | 12.3 | 3 | 2 |
| `signoff run signoff/dsm2-sky130.toml` (nothing built: lock and pending rows) | sky130 | — | 0 | 0.7 | 1.5 | 0 | 0 |
| `signoff run signoff/dsm2-sg13g2.toml` (nothing built: lock and pending rows) | sg13g2 | — | 0 | 0.7 | 1.5 | 0 | 0 |
| `.ci/run` on a clean clone, empty HOME (venv install included) | both | — | 2 | 21.6 | 27.5 | 3 | 2 |

The capratio bench is one ngspice session per corner with four single-point AC analyses inside it.
