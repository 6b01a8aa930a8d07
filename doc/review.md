# Review table

One row per finding of the design review of the plan (O: ordinary operation, L: limits and mode changes,
B: budgets). Each names the test or run that shows its fix holds, or 'not built yet' with the step of the
plan's order of work (architecture section 10) that builds it. Nothing here is shown yet but what a row
names as run.

| id | finding | shown by | state |
|---|---|---|---|
| O1 | OTA benches measure an undefined bias | OTA op-point report of every node; probe gain against the settling transient | not built yet (steps 4, 5) |
| O2 | ±0.7·VREF is beyond a 1.2 V folded cascode | ota_loop `gain_06_db` at ss_hot and ss_cold on SG13G2 | not built yet (step 5) |
| O3 | NTF "unchanged" fails when the last integrator is scaled | `tests/test_loop_scaling.py`: `test_scaling_keeps_ntf_and_stf_with_quantiser_gain_f2` (max dB difference under 1e-6 on 2001 frequencies, equal poles), `test_scaled_set_with_unit_quantiser_gain_moves_the_poles` (the review's case, poles 0.85 ± j0.356), `test_scaled_and_unscaled_loops_give_the_same_bitstream_without_clipping`; `make study` reports both on the realised sets (doc/study.md) | shown |
| O4 | OTA noise sized as continuous, but it is sampled | hand calculation of the folded noise against `fft-full` | not built yet (steps 4, 9) |
| O5 | no primitive can draw logic | `lsl::gate` (inv, nand2, nor2) test cells through `signoff run signoff/primitives-<kit>.toml` on both kits: drc, lvs, pex, and the rows `gate_logic_errors` (0 on all four corners) and `inv_tpd` (doc/primitives.md) | shown |
| L1 | the swing row is decided by noise | `model/spectrum.py` `peak_input_dbfs` with its tests (`tests/test_spectrum.py`, a point 0.01 dB each side of the 1 dB window) and `tests/test_study.py::test_peak_input_is_the_highest_amplitude_within_1_db`; the study averages SNDR over 4 noise records per amplitude before it picks the peak, and writes the peak-SNDR input and `swing_model_vref` to design/<kit>/coefficients.toml. The `loop` bench's printout is not built yet (step 7) | partly shown |
| L2 | Hann window counts an offset as noise | `tests/test_spectrum.py`: the same figures with and without a DC term, and the raw Hann spectrum without mean removal shown to put DC²/3 in bin 1; the model's integrators carry an offset term (`model/loop.py`) | shown (model); the measured offsets come with step 7 |
| L3 | planted faults may crash benches | the three fault entries caught in `signoff run` | not built yet (step 7); the top-cell labelling rule is in `lsl::capcc` already: every group's plates are ports of the array and of `capcc_int1` |
| L4 | the input pair does not bias at cold or at VCM | on the primitives: the pair's tail headroom at ss_cold decided its bench's input common mode (SKY130 1.0 V, SG13G2 0.65 V; doc/matching.md), and ss_cold in both primitives configurations showed the first switch open at mid-rail (519 kohm on SKY130), now low-threshold (doc/primitives.md); the OTA's op-point at ss_cold is not built yet (steps 4, 5) | partly shown |
| L5 | HD3 from a short noisy run does not repeat | `tran` twice, same figures | not built yet (step 7) |
| B1 | transistor-level `tran` overruns CI | `doc/budget.md`, measured | not built yet (step 7) |
| B2 | `loop` runs the transistor block 270 times | `doc/budget.md`, measured | not built yet (step 7) |
| B3 | swing scaled at one input, judged at another | `model/scaling.py` `scale_loop` with `tests/test_loop_scaling.py` (target reached with limits in, a target above the limit refused); the study scales over the sweep up to the peak-SNDR input and repeats until the scaled loop's own peak-SNDR input lies inside that range (doc/study.md, 'sweep ranges used'); `tran.swing_vref` at every corner is not built yet (step 7) | partly shown |
| B4 | fixed costs eat the budget | `doc/budget.md`: extractions and ngspice starts counted | partly: the primitives' and the study's runs are in `doc/budget.md`; the modulator's are not built yet |
| B5 | one flow run exceeds an issue | `doc/budget.md`; `fft-full` memory recorded | not built yet (steps 7, 9) |
