# Review table

One row per finding of the design review of the plan (O: ordinary operation, L: limits and mode changes,
B: budgets). Each names the test or run that shows its fix holds, or 'not built yet' with the step of the
plan's order of work (architecture section 10) that builds it. Nothing here is shown yet but what a row
names as run.

| id | finding | shown by | state |
|---|---|---|---|
| O1 | OTA benches measure an undefined bias | OTA op-point report of every node; probe gain against the settling transient | not built yet (steps 4, 5) |
| O2 | ±0.7·VREF is beyond a 1.2 V folded cascode | ota_loop `gain_06_db` at ss_hot and ss_cold on SG13G2 | not built yet (step 5) |
| O3 | NTF "unchanged" fails when the last integrator is scaled | study tests: ΔNTF with quantiser gain k, identical bitstreams | not built yet (step 2) |
| O4 | OTA noise sized as continuous, but it is sampled | hand calculation of the folded noise against `fft-full` | not built yet (steps 4, 9) |
| O5 | no primitive can draw logic | `lsl::gate` cells through signoff in the primitives configurations | not built yet (step 3) |
| L1 | the swing row is decided by noise | `loop` prints `peak_dbfs` and `swing_model_vref`; study test of the peak definition | not built yet (steps 2, 7) |
| L2 | Hann window counts an offset as noise | spectrum unit test with a DC term | not built yet (step 2) |
| L3 | planted faults may crash benches | the three fault entries caught in `signoff run` | not built yet (step 7); the top-cell labelling rule is in `lsl::capcc` already: every group's plates are ports of the array and of `capcc_int1` |
| L4 | the input pair does not bias at cold or at VCM | OTA op-point at ss_cold on both kits | not built yet (steps 4, 5); ss_cold is in the locked corners of both `signoff/dsm2-*.limits.toml` |
| L5 | HD3 from a short noisy run does not repeat | `tran` twice, same figures | not built yet (step 7) |
| B1 | transistor-level `tran` overruns CI | `docs/budget.md`, measured | not built yet (step 7) |
| B2 | `loop` runs the transistor block 270 times | `docs/budget.md`, measured | not built yet (step 7) |
| B3 | swing scaled at one input, judged at another | study test; `tran.swing_vref` at every corner | not built yet (steps 2, 7) |
| B4 | fixed costs eat the budget | `docs/budget.md`: extractions and ngspice starts counted | partly: this issue's extractions and runs are in `docs/budget.md`; the modulator's are not built yet |
| B5 | one flow run exceeds an issue | `docs/budget.md`; `fft-full` memory recorded | not built yet (steps 7, 9) |
