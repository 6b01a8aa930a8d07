Design review table
===================

Each row is one finding of the design reviews of labscaledloop: the plan's review (O ordinary operation,
L limits and mode changes, B budgets), its second review (case 1), the first review of the built
primitives and study (R) and the review of the revised array and model sections (A). For each you find
the case that fails without the fix, how much it costs, the fix, and the test or run that shows the fix
holds. Where the fix belongs to a later step of the order of work, the row says *not built yet* and names
the step (1 to 3 primitives and study, 3a repairs, 3b capacitor arrays, 4, 4a and 5 OTA, 6 latch and clock,
7 and 8 modulator on SKY130 and SG13G2, 9 datasheets and second simulations).

Severity: *high* means a signed-off block could miss the specification or a figure reads wrong without a
warning, *medium* means a figure reads wrong by a stated amount or a run costs more than its budget, *low*
means a text or a check claims more than it measures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 29 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - With the switched-capacitor CMFB inside the OTA, ``.op``, ``.ac`` and ``.noise`` leave the CMFB
       node and the virtual grounds floating. A test node settled at 0.87 V (SKY130) and 0.31 V (SG13G2),
       so gain, UGF and noise come out wrong and the probe cross-check agrees with them.
     - high
     - OTA core with a VCMFB port, ``cmfb_sc`` a cell of its own, benches bias VCMFB by a DC loop of
       their own, the SC CMFB checked in transient.
     - SKY130, ``signoff run signoff/dsm2-sky130.toml`` (``doc/ota.md``): ``ota_op``, ``ota_loop`` and
       ``ota_noise`` hold VCMFB by a behavioural loop of their own, ``ota_op`` prints every inner node and
       each device's VDS - VDSAT (least 67 mV, ff_cold), and the ``cmfb`` bench runs the drawn ``cmfb_sc``
       in transient from both rails. ``make settle-check``: the probe's f_u and β predict the small step's
       time constant within 15 %; the largest step's tail misses (pending ``bench:settle-check-large``).
       ``cmfb_start`` runs the drawn CMFB from VCMFB at either rail (row C4). SG13G2 waits for step 5.
   * - O2
     - At 0.18 V per rail a 1.2 V folded cascode's output resistance falls about 20 dB below its value
       at 0.40 V, and at 0.6·VREF (0.24 V) it is already about 3 times lower.
     - high
     - The OTA row is gain at ±0.6·VREF, the SG13G2 output stack is designed for about 0.12 V a device,
       and the loop uses the measured gain against output level.
     - SG13G2, ``signoff run signoff/dsm2-sg13g2.toml`` on the sized OTA (``design/sg13g2/sizes.tcl``):
       ``gain_06_db`` is 34.3 dB at ss_hot and 49.0 dB at ss_cold against 37.7, and 25.3 dB at ff_hot,
       with no value at ff_cold (pending row ``dsm2-sg13g2:spec:ota_gain_06``). Open.
   * - O3
     - With a1 = b1 = 0.223, c1 = 0.67, a2 = 0.30 and quantiser gain 1 the poles move to 0.85 ± j0.36
       and the in-band NTF rises 16.5 dB.
     - high
     - Invariance in the linear model with quantiser gain k = f2, and identical bitstreams of the scaled
       and unscaled loops without clipping.
     - ``tests/test_loop_scaling.py``: ``test_scaling_keeps_ntf_and_stf_with_quantiser_gain_f2``,
       ``test_scaled_set_with_unit_quantiser_gain_moves_the_poles`` and
       ``test_scaled_and_unscaled_loops_give_the_same_bitstream_without_clipping``. ``make study``
       reports both on the realised sets (``doc/study.md``).
   * - O4
     - In-band ``.noise`` integration misses the folding of the sampled OTA noise by about
       π·β·fu/fs, near 10 dB.
     - medium
     - OTA noise in the loop model from its white density times the closed-loop noise bandwidth, plus
       flicker.
     - SKY130: ``ota_noise`` folds the white density over ``enbw_mhz`` (18.3 MHz at tt) and adds the
       band's flicker, and ``make ota-checks`` finds the folded figure within 2 % of white times
       sqrt(π/2·β·fu/OSR) (``doc/ota.md``). Putting it into the loop model and the comparison with
       ``fft-full`` are not built yet (steps 7, 9; pending ``study:ota-noise``).
   * - O5
     - The clock generator, the SR latch and the DAC drivers had no generator to draw them.
     - high
     - ``lsl::gate`` (inv, nand2, nor2) built on ``lsl::cmos_blocks``.
     - ``signoff run signoff/primitives-<kit>.toml`` on both kits: drc, lvs and pex of the gate cells,
       rows ``gate_logic_errors`` and ``inv_tpd`` at four corners, fault ``nand2_as_nor2`` caught.
   * - L1
     - SNDR is flat within 2 dB from −6 to −1.5 dBFS, so with in-band noise the peak lands anywhere in
       −3.25 to −2.25 dBFS, where the swing is 0.78 to 0.89·VREF.
     - medium
     - The peak-SNDR input is fixed per kit by the study as the highest amplitude within 1 dB of the
       maximum, over 4 noise records.
     - ``tests/test_spectrum.py`` (a point 0.01 dB each side of the window) and
       ``tests/test_study.py::test_peak_input_is_the_highest_amplitude_within_1_db``. The ``loop``
       bench's ``peak_dbfs`` and ``swing_model_vref`` are not built yet (step 7).
   * - L2
     - The Hann window counts an offset as noise: 0.5 mV at 1.8 V lands −72.9 dBFS in bin 1 and peak
       SNDR falls from 86.5 to 68.2 dB.
     - high
     - The mean is removed before the window, and the integrators carry an offset term in the model.
     - ``tests/test_spectrum.py``: the same figures with and without a DC term. The measured offsets
       are not built yet (step 7).
   * - L3
     - Under a layout fault only the top cell's labels can be probed, and a latched integrator leaves
       nothing to fit, so a planted fault may crash a bench, which is no catch.
     - medium
     - Internal nets labelled in the top cell and schematic, and ``loop`` prints failing figures for a
       latched or flipped integrator.
     - ``tests/test_study.py::test_latched_loop_gives_failing_figures_not_a_crash``. The three fault
       entries are not built yet (step 7).
   * - L4
     - ``sg13_lv_pmos`` needs 1.14 V of stack at ss and −40 °C on a 1.08 V supply, and
       ``pfet_01v8`` has ``|VGS|`` ≈ 1.06 V at tt, so a PMOS pair at 0.9 V does not bias on SKY130.
     - high
     - ss_cold, ff_hot, sf and fs in the locked corners, and the input pair's type and common mode
       chosen per kit.
     - SKY130, ``signoff run signoff/dsm2-sky130.toml``: the OTA takes a pfet pair at 0.2 V input
       common mode, and at ss_cold its tail keeps 0.25 V of VSD and every conducting device 80 mV over
       VDSAT (``ota_op``, ``doc/ota.md``). An nfet pair at 1.0 V biased too (tail 0.29 V) but missed the
       noise row. SG13G2, ``signoff run signoff/dsm2-sg13g2.toml``: the pfet pair at 0.2 V biases at
       ss_cold (1.08 V, −40 °C) with 0.373 V of VSD on its tail, and every conducting device keeps 55 mV
       over VDSAT there (``ota_op``); at ff_hot and ss_hot the sinks' cascoded bias does not (pending row
       ``dsm2-sg13g2:spec:ota_sat_margin``).
   * - L5
     - HD3 from a 4096-point run with −72 dBFS noise reads −75.8 dBc on average and −71.3 dBc at worst,
       and trnoise does not repeat.
     - medium
     - CI transients are noise-free, HD3 at transistor level runs 2048 cycles at tt, and trnoise runs
       only in ``fft-full``.
     - Not built yet (step 7): ``tran`` twice with the same figures.
   * - B1
     - Five corners by two amplitudes by 4096 cycles is about 41 000 cycles a kit at 0.2 to 0.7 s a
       cycle, so one SG13G2 run takes 24 to 48 minutes.
     - high
     - Swing and idd in at most 400 cycles of crest windows, HD3 over 2048 cycles at tt only.
     - Not built yet (step 7): ``doc/budget.md``, measured.
   * - B2
     - ``loop`` would run the transistor-level block 270 times a kit, each about 300 cycles.
     - high
     - One ngspice session of at most 60 cycles a run, the offset bisection inside it.
     - Not built yet (step 7): ``doc/budget.md``, measured.
   * - B3
     - With in-band noise the peak moves to −4 to −1.5 dBFS and the swing reads 0.74 to 1.21·VREF in 12
       of 12 cases when scaled at one input and judged at another.
     - high
     - As L1: each f_i from the sweep maximum up to the fixed peak-SNDR input, with noise and the
       limits in the model.
     - ``tests/test_loop_scaling.py`` (target reached with limits in, a target above the limit
       refused). ``tran.swing_vref`` at every corner is not built yet (step 7).
   * - B4
     - About 245 MIM units, six extractions a kit at 2 to 3 minutes, eight fault rebuilds and about 275
       ngspice starts at 12 s come to 1.7 to 2 core-hours.
     - medium
     - One ngspice session a run, each fault rebuilds only its kit's cell, starts and extractions counted.
     - ``doc/budget.md`` counts the primitives' and the study's runs. The modulator's are not built yet
       (step 7).
   * - B5
     - A modulator ``--only spec`` run takes 1.6 to 5.3 h, and ``fft-full`` 1 to 3 h and 6 to 13 GB
       with every node saved.
     - medium
     - CI counts chosen so that one kit's modulator run stays within 30 minutes, and ``fft-full`` saves
       only the needed nodes and starts in the background.
     - Not built yet (steps 7, 9): ``doc/budget.md`` and the recorded ``fft-full`` memory.
   * - case 1
     - A first integrator that slews late at ss_hot loses a charge that grows with the cube of its input
       step. With a loss of 0.005·y³ a cycle the third harmonic at −6 dBFS is near −64 dBc, and the fit
       leaves it in its residual, so the ``hd3`` row could pass while the block misses it.
     - high
     - Fit each integrator's charge against its input with a curve for each DAC state, use it in the
       loop, and fail the figures when the residual exceeds its bound (see A5).
     - Not built yet (step 7). The rule stands in ``model/loop.py`` and in ``signoff/pending`` as
       ``study:charge-vs-input``.
   * - R1
     - The array's tracks run DUMMY CSP CIP CSN CIN DUMMY on the bottom-plate metal. The extracted
       coupling CIP_TOP to CSN_TOP is 96 fF (SKY130) and 233 fF (SG13G2), CIN_TOP to VSS 114 and
       270 fF, so the integrating-phase β is 0.679 and 0.500 against 0.828 ideal and the OTA needs 1.2
       and 1.7 times the planned gain and bandwidth.
     - high
     - The array redrawn with a shielded, short summing node, and a ``capcc_beta`` row.
     - ``signoff run signoff/primitives-<kit>.toml``: ``capcc_beta_int1`` and ``capcc_beta_int2`` are met at
       all four corners on both kits, worst 0.9580 (SG13G2's second array at ff_cold) against 0.95. The
       first array's summing node couples 2.9 fF (SKY130) and 1.3 fF (SG13G2) to the other side's node and
       50 and 47 fF to VSS, from the capbeta benches' tt pex netlists (``doc/primitives.md``).
   * - R2
     - The capacitors take 17 % (SKY130) and 11 % (SG13G2) of the array's area. The first integrator's
       array is 13 760 and 24 739 µm², a drafted second one 21 002 and 35 080 µm², so both arrays fill
       99.7 % of the 60 000 µm² area row on SG13G2.
     - high
     - A dense array, a unit chosen per integrator, and an area plan with both arrays at most
       24 000 µm².
     - ``signoff run signoff/primitives-<kit>.toml`` (figures ``capcc_int1.area_um2`` and
       ``capcc_int2.area_um2``): both arrays take 23 161 µm² on SKY130 and 23 702 µm² on SG13G2. The area
       plan is in ``doc/budget.md`` and the unit choice in ``doc/primitives.md``.
   * - R3
     - ``pair_offset`` left out ss_cold with a reason that is not true: the mirror and switch rows do
       not touch the pair's tail.
     - low
     - The row runs at all four primitives corners and the reason is gone.
     - ``signoff run signoff/primitives-<kit>.toml``: ``pair_offset`` at tt, ss_hot, ss_cold and ff_cold,
       40 samples each. At ss_cold the mean ± 3σ is −8.21 / +8.36 mV on SKY130 (bound ±10.3) and
       −4.98 / +5.59 mV on SG13G2 (bound ±6.8), as at the other corners (``doc/matching.md``).
   * - R4
     - ``capcc_ratio_err`` and ``capcc_pn_mismatch`` measure each group's own plate capacitance with
       every top plate at AC ground, while their text suggested a clean summing node. P against N is
       asymmetric per group (CSP_TOP to VSS 245 fF against CSN_TOP to VSS 39 fF on SG13G2).
     - low
     - The rows' ``about`` text and ``doc/primitives.md`` say what they measure (step 3a). The β row
       comes with the redrawn array.
     - The rows' ``about`` text in both primitives configurations, and the coupling table of
       ``doc/primitives.md`` (CIP_TOP to CSN_TOP 96 and 209 fF, CIN_TOP to VSS 114 and 248 fF on the array
       as now drawn). The β row is not built yet (step 3b).
   * - R5
     - The structure check caught 11 of 20 random single deletions on SKY130 and 16 of 20 on SG13G2
       (seed 20261222). Nine deletions (dummy poly, the SKY130 ring's mcon rows, shield tracks) passed
       every check.
     - medium
     - Dummies and rings recognised by geometry, the ring checked from tap to first metal, shield
       tracks checked, the nine deletions kept as test cases.
     - ``tests/test_structure_built.py``: each of the nine deletions, made in a freshly built cell, fails
       with a message that names what is missing; every built cell passes as built, flattened and with
       its dummy cells renamed; a row-end finger and an outer plate wired as active under the dummy's cell
       name fail, and so do emptied dummy cells. ``tests/test_structure.py`` holds the rules' limits on
       synthetic layouts.
   * - R6
     - ``make study KIT=nokit`` exited 0, other targets said only "No rule to make target", an empty
       ``integrators.toml`` gave a KeyError traceback, and the KLayout LVS script printed ``ERROR (deck
       exited 1; )``.
     - low
     - Clear errors naming the input.
     - ``tests/test_makefile.py`` (every target refuses ``KIT=nokit`` before any work),
       ``tests/test_study_inputs.py`` (file and key named, no traceback) and
       ``tests/test_lvs_klayout.py`` (unknown kit, empty top cell, a failing deck's last lines).
   * - A1
     - The 5 % β band allows 85 fF (SKY130) and 71 fF (SG13G2) on each summing node. Shields turn the
       P to N coupling into coupling to ground, giving β 0.72 and 0.58.
     - high
     - The node budgeted at 0.053 of its total capacitance, summing tracks shortened (two rows share
       one top channel), each unit sized to the largest of kT/C, matching and this budget.
     - ``signoff run signoff/primitives-<kit>.toml``: ``capcc_beta_int1`` and ``capcc_beta_int2`` on both
       kits at all four corners, with the summing tracks over their own side's half only, to spines at the
       array's middle. A check of the figure by hand from the tt pex netlists (``benches/beta_by_hand.py``)
       agrees within 0.3 %.
   * - A2
     - Cd2 is on the second integrator's summing node while it integrates, so its ideal β is
       24/41 = 0.585, not 0.667, and a bench that joins only Cs and Ci reads 14 % high.
     - medium
     - The reference is Ci over every group on the node, and the bench joins every top plate.
     - ``signoff run signoff/primitives-<kit>.toml``: ``benches/capcc_int2_beta.sp`` joins the tops of Cs2,
       Cd2 and Ci2, and ``capcc_beta_int2`` holds β against Ci2/(Ci2 + Cs2 + Cd2), 0.585 on SKY130 and
       0.575 on SG13G2.
   * - A3
     - SG13G2's Metal5 landings drawn at TopMetal1's 1.64 µm width make each row 23.6 µm tall, so with
       a shield the first array is about 26 600 µm² and the second about 37 000 µm².
     - high
     - Landings sized to the via, shared top channels.
     - ``signoff run signoff/primitives-sg13g2.toml``: SG13G2's top-plate tracks run on Metal4 at 0.30 µm,
       the TopMetal1 stub drops to a Metal5 runner once clear of the plate, and the arrays are 10 629 and
       13 073 µm² (``doc/budget.md``).
   * - A4
     - The SG13G2 input pair adds 55 to 110 fF a node, 0.8 to 1.5 times the whole array budget, so an
       array that just passes at 0.787 gives an integrator β of 0.73 to 0.75.
     - medium
     - A declared allowance for the OTA's input and the switches, checked with the OTA, and β measured
       again in the integrator.
     - Declared: ``design/<kit>/bench.param`` allows the OTA's input and switches 80 and 110 fF a node on
       SKY130 and 70 and 80 fF on SG13G2, and the capbeta benches print β with it (0.908 to 0.922 of ideal).
       SKY130, ``signoff run signoff/dsm2-sky130.toml`` at 4e0a253: the OTA adds 68.7 to 75.3 fF a node at
       the loop's unity-gain frequency against its 60 fF share (row ``ota_input``, a pending miss), and one
       closed and one open top-plate switch ``switch_top`` add 5.1 to 5.4 fF against 20 (row
       ``switch_summing_cap``). Together they are within the 80 fF at five corners and reach 80.5 fF at
       ss_cold, and the OTA's gain keeps 16 dB over the loop's need (``doc/ota.md``). SG13G2,
       ``signoff run signoff/dsm2-sg13g2.toml``: the sized OTA adds 139 to 145 fF a node on the extracted
       cell against its 55 fF share, so the finding stays open (pending row ``dsm2-sg13g2:spec:ota_input``);
       the switches add 6.2 fF against 15. β in the integrator waits for step 7.
   * - A5
     - A bound of −75 dB on the charge-fit residual against the first integrator's own swing is −61 dB
       at the modulator input (divided by b1 = 0.21), 14 dB above the HD3 row.
     - high
     - The residual referred to the modulator input, at most −85 dB against the −6 dBFS input on
       cycles held out of the fit, with a run at a tenth of the reltol showing the simulator's floor.
     - Not built yet (step 7).
   * - C1
     - With the kit's switches the sampling array's top plate falls to -0.59 V at ss_cold and -0.80 V at
       ff_hot when the bottom plate moves at the start of the integrating phase. The open phase-1
       ``switch_top`` conducts, the junctions forward-bias, and the largest step loses 1 to 3.5 % of its
       charge.
     - high
     - ``ota_settle`` places the extracted ``switch_top`` and ``tgate_sw`` on four phases with the clock
       generator's timing (``design/sky130/bench.param``). ``tgate_sw`` takes one narrow finger a side, so
       the bottom plate moves slower than the top plate's path lets the charge through, and ``switch_top``
       a standard-threshold nfet, which leaks a quarter to a sixth as much while the summing node dips.
       Row ``ota_top_min`` at -0.25 V, derived from the open switch's current at ff_hot.
     - ``signoff run signoff/dsm2-sky130.toml`` at 4e0a253: ``ota_top_min`` -0.178 to -0.224 V at the
       seven corners, the open switches pass 0.07 to 0.14 fC, ``ota_settle`` 0.136 to 0.252 % against 2.4.
       The trials of the switches' sizes, the load, a slow DAC and a low-threshold pair are in
       ``doc/ota.md``, with the step's waveforms at ff_hot (``make ota-plots``).
   * - C2
     - The 2.4 % settling row is T/(1+T) at T = 40, a gain error the loop absorbs. A step-dependent error
       of 2.4 % at the largest step gives HD3 of -58.8 dBc and SNDR 58.8 dB at -6 dBFS in a behavioural
       loop with the realised coefficients.
     - high
     - Row ``ota_step_nonlin``: the error at the largest step less the error at half of it, each the mean
       of its two signs, at most 0.15 %.
     - ``signoff run signoff/dsm2-sky130.toml`` at 4e0a253: 0.061 to 0.105 % at five corners, missed at
       ff_hot (0.179 %) and fs (0.1505 %), pending ``dsm2-sky130:spec:ota_step_nonlin`` with what was
       tried. The charge-against-input fit takes over in step 7.
   * - C3
     - The study assumes a linear integrator up to 0.8·VREF; the OTA's gain at ss_hot is 51.3 dB at
       0.6·VREF, 38.5 dB at 0.7 and about 27 dB at 0.8.
     - medium
     - The measured gain against output level enters the loop model; the swing target stays 0.6·VREF.
     - Not built yet (step 7, pending ``study:measured-integrators``).
   * - C4
     - The ``cmfb`` bench presets VCMFB to the sinks' bias, so a start from VCMFB at a rail, with the
       outputs at a rail, was never run.
     - medium
     - Bench ``cmfb_start`` from VCMFB at VSS and at VDD with the outputs at either rail, row
       ``cmfb_start`` bound by the 20 cycles (``record_start_cycles``) the modulator's benches allow before
       their records start. Two 4 x 4 um sampling units a side in ``cmfb_sc``.
     - ``signoff run signoff/dsm2-sky130.toml`` at 4e0a253: 13 to 19 cycles (22 with the first drawing's
       one unit a side). ``make cmfb-start-check``: a charge-sharing count of 12.1 cycles against 13 at tt.
       ``tests/test_cmfb_start_bench.py`` and ``tests/test_cmfb_start_check.py``.
   * - C5
     - ``ota_input_lf_ff`` read about 133 fF at tt where a second simulation's Im(Y)/ω gives 71.5 fF at
       100 kHz, and ``beta_ota`` (0.739 at 100 kHz) sat 3.5 % under the 0.767 found at the unity-gain
       frequency. ``ota_sat_margin``'s text named a 1.0 V input that the bench does not use.
     - medium
     - Each feedback factor as 1/real(1/β) of the complex ratio, from the run whose own gain is the loop
       gain (voltage injection at 10 Hz, current injection at the unity-gain frequency), Ci1 measured, and
       the gain rows' β from their own runs. The input at 10 Hz is indeed about twice its unity-gain value:
       the folding nodes follow the outputs there. The text names the 0.2 V input.
     - ``make ota-checks KIT=sky130``: the input at 10 Hz and at the unity-gain frequency within 1 % of
       Im(Y)/ω, ``beta_ota`` within 0.5 % of the capacitor sum, both gain rows within 0.03 dB of the
       integrator's own gain (``doc/ota.md``, ``tests/test_ota_checks.py``).
   * - C6
     - A MIM width of ``abc``, ``nan``, 0 or -5 in ``design/<kit>/sizes.tcl`` drew a 2 x 5 um plate, 500
       drew 30 um, a transistor width of 0.01 drew 0.42 um. ``settle_check.py --out DIR`` emptied DIR
       first, ``make ota-checks`` judged an earlier run's logs, ``spice_number`` turned 1e400 into inf,
       and the study's kit values gave bare tracebacks.
     - medium
     - Each input checked before any work, with the file and the key named.
     - ``tests/test_size_check.py`` (every bad kind on both kits, each limit just inside and just past,
       the limits read back from the kits' generators), ``tests/test_settle_check.py``,
       ``tests/test_signoff_sim.py`` (``make ota-checks`` and ``make ota-plots`` with a made-up
       ``signoff``: missing, crashed, no figures, stale logs), ``tests/test_ngspice_files.py`` and
       ``tests/test_study_inputs.py``.
   * - C7
     - At power-up with IBIAS from a source capped at VDD, the bias waits on KB1's leakage, past
       ``record_start_cycles``. The CMFB figures, read after phase 2, read as holding always.
     - low
     - ``doc/ota.md`` states both.
     - No bench, text only.
