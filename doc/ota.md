# OTA datasheet: folded-cascode `ota_fc` and switched-capacitor CMFB `cmfb_sc`, SKY130

This guide tells you what the integrators' amplifier is, why it is sized as it is, how it behaves in the
first integrator with that integrator's own switches, which rows sign it off, and what the extracted cells
give at the seven locked corners. The SG13G2 OTA is sized for 1.2 V and benched with the same decks; its
section at the end shows where it stands.

Unless a table says otherwise, every figure comes from `signoff run signoff/dsm2-sky130.toml` on the
extracted cells at commit 4e0a253. Two OTA rows miss there, `ota_input` and `ota_step_nonlin`. Both are
listed in `signoff/pending` with their best figures and reasons, and both are discussed below.

## The circuit

`ota_fc` is a fully differential folded cascode with a pfet input pair. The pair (IP, IN) sits on a pfet
tail (T) and folds into nfet sinks (QP, QN). Nfet cascodes (KP, KN) carry the signal up to the outputs, and
cascoded pfet sources (SP with CP, SN with CN) close the output stack. The sinks' gates are the VCMFB port,
so the common-mode feedback acts on them alone. A bias network from the IBIAS input makes the pfet gate VBP
and both cascode gates, VBPC and VBNC.

| pin | what it is |
|---|---|
| INP, INN | the integrator's summing nodes, at 0.2 V common mode |
| OUTP, OUTN | the outputs; OUTP follows INP |
| VCMFB | the sinks' gate, driven by `cmfb_sc` |
| IBIAS | 2 uA into the cell; its node is the sinks' nominal gate voltage, which `cmfb_sc` takes as VBIAS |
| VDD, VSS | the supply |

Every branch is a whole number of IBIAS units of 2 uA. An nfet unit is one finger of W 6 um and L 3 um, the
IBIAS diode's own, so the sinks carry what the bias says and the CMFB has little to correct. The IBIAS diode
and the VBP feed sit under cascodes, so they run at about the sinks' VDS as well. A pfet unit is one finger
of W 4 um and L 2 um, the VBP diode's own.

| device | kind | W / L (um) | fingers | current (uA) | role |
|---|---|---|---|---|---|
| IP, IN | pfet | 2.5 / 0.5 | 8 each | 8 each | input pair |
| T | pfet | 4 / 2 | 8 | 16 | tail |
| QP, QN | nfet | 6 / 3 | 5 each | 10 each | folding sinks, gates on VCMFB |
| KP, KN | nfet | 2 / 0.5 | 2 each | 2 each | nfet cascodes |
| SP, SN | pfet | 4 / 2 | 1 each | 2 each | output sources |
| CP, CN | pfet | 8 / 0.5 | 1 each | 2 each | pfet cascodes |
| B0 | nfet | 6 / 3 | 1 | 2 | IBIAS diode |
| B1, B2 | nfet | 6 / 3 | 1 each | 2 each | feed the VBP and VBPC diodes |
| KB0, KB1 | nfet | 2 / 0.5 | 3 each | 2 each | cascodes on B0 and B1, gates on VBNC |
| BP0 | pfet | 4 / 2 | 1 | 2 | VBP diode |
| BP1 | pfet | 0.42 / 1.3 | 1 | 2 | VBPC diode |
| BP2 | pfet | 4 / 2 | 1 | 2 | feeds the VBNC diode |
| B3 | nfet | 0.42 / 2 | 1 | 2 | VBNC diode |

From VDD the cell draws 14 units, 28 uA with IBIAS. The schematic is `xschem/ota_fc.sch`, one drawing for
both kits: its device lines take their model names from `kits/<kit>.tcl` and their sizes from
`design/<kit>/sizes.tcl`, and `make schematics` writes the netlist that LVS compares, `design/<kit>/ota_fc.spice`.

The bias network has no start-up circuit. VBNC, the gate of the cascodes KB0 and KB1, comes only from BP2
mirroring VBP, and VBP comes only from B1 through KB1. At power-up, with IBIAS from a source that cannot
rise above VDD, the IBIAS node goes to VDD while KB0 and KB1 stay nearly off. The OTA comes up only once
leakage through KB1 has pulled VBP down far enough for BP2 to conduct. After a fast supply ramp the OTA is
not biased within the 20 cycles (`record_start_cycles`) that the records allow, and at -40 C it can stay
unbiased far longer. The benches here feed IBIAS from an ideal current source, which in a power-up
transient drives the node far above VDD and hides this. Allow for it before you start a record.

`cmfb_sc` is the classic switched-capacitor common-mode feedback. A sensing unit from each output to VCMFB
holds the sinks' gate at VBIAS plus the output common mode's error. The sampling units of a side take VCM
and VBIAS in phase 1 and join the sensing units in phase 2, which refreshes their charge every cycle. A side
has one sensing and two sampling units of 4 x 4 um (35.0 fF), in a 4 x 6 array whose other 18 units are
dummies. Two sampling units bring the start from VCMFB at VDD within 20 cycles at ss_cold, and three such
units load the output no more than two of the first array's units did. The eight switches are low-threshold transmission gates,
one finger of each kind (`xschem/cmfb_sc.sch`).

The integrator's switches are not part of the OTA, but they decide how its steps go and their capacitance
is part of its budget. At the 0.2 V input common mode an nfet alone conducts, so the top-plate switch is
`switch_top`, one standard-threshold nfet finger of W 0.42 um and L 0.15 um in a p-tap ring. The
bottom-plate switch is `tgate_sw`, one low-threshold finger a side, nfet W 0.42 um and pfet W 0.84 um at
L 0.35 um (doc/primitives.md). Why both are sized so is the subject of "The step with the integrator's own
switches" below.

## Layout

Both cells are drawn by the library's primitives (`layout/blocks/README.md`). `lsl::ota_fc` stacks three
nfet rows in a p-tap ring under four pfet rows in an n-tap ring, each row common-centroid in x with a dummy
finger at each end. The pair and both cascode rows are in ABBA order. `lsl::cmfb_sc` places one
`lsl::capcc` array and one `lsl::tgate` bank of eight switches.

| cell | SKY130 (um^2) | SG13G2 (um^2) | plan's share | plan's aim |
|---|---|---|---|---|
| `ota_fc` | 5 517 | 7 025 | 4 000 | 1 500 |
| `cmfb_sc` | 3 924 | 3 616 | 2 000 | 400 |

Both cells are over their shares (`signoff/pending` rows `area:ota_fc` and `area:cmfb_sc`). The OTA is
seven rows of separate fingers, each row with two routing channels, and the 3 um nfet fingers that the noise
row needs make the widest row. The CMFB's units need their array's dummy ring, a 4 x 6 array for SKY130's six and 4 x 4 for SG13G2's four. Only narrow rows
sit in the middle of a ring: on SKY130 a wide one there lies more than 15 um from every tap (LU.2 and LU.3),
which is why the pfet cascodes are one wide finger each.

## Choosing the input pair

The pair type and the input common mode decide whether the OTA biases at ss_cold (1.62 V, -40 C) and how
much flicker noise lands in the 4 kHz band.

| pair | input common mode | what happens | run |
|---|---|---|---|
| pfet | 0.9 V | does not bias: a pfet_01v8 needs about 1.06 V of VSG at tt, so the tail would sit above VDD | the plan's review (L4) |
| nfet, 8 fingers of 2.5 / 0.5 um a side, 4 uA a side | 1.0 V | biases (tail 0.29 V at ss_cold), but the in-band noise is 1.47 to 1.67 times the first array's kT/C, and the pair's flicker noise alone is about 30 uV | `signoff sim signoff/dsm2-sky130.toml ota_op` and `ota_noise` with `--schematic` at the seven corners, commit 873ba30 |
| pfet, the same size, 8 uA a side | 0.2 V | biases with 0.25 V of VSD on the tail at ss_cold, and the in-band noise is 0.87 of kT/C | this run |

At the same size the pfet has far less flicker noise than the nfet, and its folding sinks (nfets of 3 um)
are long enough to keep theirs small. The input common mode of 0.2 V sits the tail under VDD by its VSG plus
0.25 V at ss_cold. It also lets the integrator's top-plate switches be nfets near ground.

## What the loop asks, and the bounds

The coefficient study asks for a loop gain T = A·β of at least 40 (doc/study.md). The same OTA serves both
integrators. The second integrator has the smaller feedback factor: 0.585 ideal, 0.538 at ff_cold with the
arrays' parasitics and the 80 fF allowance (`capcc_beta_int2` in doc/primitives.md). A must then be at least
40 / 0.538 = 74, 37.4 dB.

| row | figure | bound | why |
|---|---|---|---|
| `ota_gain_06` | `ota_loop.gain_06_db` | at least 37.5 dB | A = T / β with the output held at +0.6 VREF and at -0.6 VREF, the smaller, β from the same run at 10 Hz; the loop must keep its gain over the whole swing the scaling allows, so the row is at the swing's edge |
| `ota_pm` | `ota_loop.pm_deg` | at least 60 deg | a settling step without ringing |
| `ota_input` | `ota_loop.ota_input_ff` | at most 60 fF | the OTA's share of the 80 fF allowance on each summing node, measured at the loop's unity-gain frequency, where settling happens |
| `switch_summing_cap` | `switch_cap.switch_ff` | at most 20 fF | the switches' share: one closed and one open `switch_top` on the node |
| `ota_settle` | `ota_settle.settle_err_pct` | at most 2.4 % | the study's T = 40 gives an integrator gain of T / (1 + T), an error of 2.4 %; the largest step, with the integrator's own switches, must err no more at the end of its phase |
| `ota_step_nonlin` | `ota_settle.step_nonlin_pct` | at most 0.15 % | the part of the error that grows with the step makes the third harmonic; about 0.37 % reaches -75 dBc at -6 dBFS in the behavioural loop with the realised coefficients, and 0.15 % keeps 7.8 dB under it |
| `ota_top_min` | `ota_settle.top_min_v` | at least -0.25 V | the open top-plate switch stays off and passes a negligible charge (derived below) |
| `ota_noise` | `ota_noise.noise_ratio` | at most 1 | the OTA's in-band noise no larger than the first array's kT/C, both referred to the modulator's input |
| `ota_current` | `ota_op.idd_ua` | at most 60 uA | two OTAs with their CMFBs within the specification's 150 uA, with 30 uA left for the latch and the clock; the aim for the whole modulator is 60 uA |
| `ota_sat_margin` | `ota_op.sat_margin_mv` | at least 50 mV | every conducting device's VDS - VDSAT at the operating point, with the inputs at 0.2 V and the outputs at vdd/2 |
| `ota_offset` | `ota_offset.offset_mv` | within ±16.2 mV, 3 sigma of 40 samples | 1 % of VREF at 1.62 V (doc/matching.md): the offset adds to the modulator's input one to one, and 1 % moves the peak-SNDR input by 0.14 dB and the first integrator's swing by 0.01 VREF |
| `cmfb_error_high`, `cmfb_error_low` | `cmfb.cm_err_high_mv`, `cm_err_low_mv` | at most 5 mV | the output common mode after 20 cycles from each rail |
| `cmfb_settle` | `cmfb.cm_settle_cycles` | at most 20 | cycles until the output common mode is within 5 mV of VCM, the worse start, VCMFB at the sinks' bias |
| `cmfb_start` | `cmfb_start.cmfb_start_cycles` | at most 20 | cycles until the output common mode is within 5 mV of VCM from VCMFB at VSS or VDD with the outputs at either rail: the 20 cycles (`record_start_cycles`) that the modulator's loop and tran benches allow before their records start, a third of a loop run's 60 cycles |

The noise figure is the input-referred density of `.noise` in the integrating connection. Its white part is
sampled at the end of each phase, so it folds: white density squared times the closed-loop noise bandwidth,
over the oversampling ratio. The flicker part is integrated over the band from 62.5 Hz (the first bin of a
16384-point record) to 4 kHz. The kT/C is sqrt(4kT / Cs1 / 128) for Cs1 = 5 units, at the corner's
temperature.

## Results by corner

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | row |
|---|---|---|---|---|---|---|---|---|
| `gain_06_db` | 67.2 | 53.6 | 68.6 | 67.0 | 71.4 | 66.4 | 67.8 | met |
| `dc_gain_db` | 75.1 | 74.7 | 75.6 | 74.4 | 74.5 | 74.4 | 75.7 | |
| `loop_gain_db` (T at 10 Hz) | 72.5 | 72.2 | 73.1 | 71.6 | 71.7 | 71.8 | 73.1 | |
| `ugf_mhz` | 11.7 | 10.0 | 13.4 | 10.4 | 14.3 | 11.5 | 11.8 | |
| `pm_deg` | 75.1 | 76.6 | 74.7 | 74.7 | 72.5 | 75.1 | 75.1 | met |
| `beta_ota` at 10 Hz (array's `beta_array`) | 0.739 (0.800) | 0.749 (0.803) | 0.748 (0.803) | 0.727 (0.796) | 0.727 (0.796) | 0.741 (0.800) | 0.736 (0.800) | |
| `beta_ota_ugf` | 0.767 | 0.776 | 0.773 | 0.760 | 0.757 | 0.767 | 0.767 | |
| `ci_ff` (Ci1 as extracted) | 1343 | 1542 | 1542 | 1161 | 1161 | 1343 | 1343 | |
| `ota_input_ff` | 71.3 | 68.9 | 75.2 | 68.7 | 75.3 | 71.3 | 71.4 | **missed** |
| `ota_input_lf_ff` (at 10 Hz) | 139 | 139 | 143 | 137 | 139 | 133 | 145 | |
| `switch_ff` | 5.24 | 5.37 | 5.33 | 5.13 | 5.11 | 5.06 | 5.42 | met |
| `settle_err_pct` | 0.167 | 0.142 | 0.136 | 0.252 | 0.185 | 0.146 | 0.220 | met |
| `step_nonlin_pct` | 0.098 | 0.081 | 0.061 | 0.179 | 0.105 | 0.087 | 0.151 | **missed at ff_hot and fs** |
| `top_min_v` | -0.201 | -0.178 | -0.187 | -0.215 | -0.224 | -0.199 | -0.208 | met |
| `vn_white_nv` | 32.1 | 38.6 | 25.4 | 37.7 | 24.3 | 32.1 | 32.0 | |
| `f_corner_khz` | 84 | 67 | 119 | 67 | 120 | 83 | 84 | |
| `enbw_mhz` | 18.2 | 15.5 | 20.9 | 16.3 | 22.5 | 18.0 | 18.4 | |
| `inband_uv` | 19.2 | 21.1 | 17.1 | 21.0 | 16.8 | 19.2 | 19.3 | |
| `ktc_uv` | 21.9 | 24.0 | 19.3 | 24.0 | 19.3 | 21.9 | 21.9 | |
| `noise_ratio` | 0.877 | 0.881 | 0.884 | 0.874 | 0.866 | 0.877 | 0.877 | met |
| `idd_ua` | 27.7 | 27.7 | 27.4 | 27.9 | 27.8 | 27.7 | 27.8 | met |
| `sat_margin_mv` | 93 | 124 | 85 | 83 | 67 | 84 | 102 | met |
| `tail_vsd_v` | 0.50 | 0.43 | 0.25 | 0.75 | 0.57 | 0.46 | 0.55 | |
| `sink_vds_v` | 0.19 | 0.24 | 0.17 | 0.19 | 0.14 | 0.18 | 0.20 | |
| `cm_err_high_mv` | 0.61 | 0.54 | 1.42 | 2.11 | 2.50 | 1.12 | 0.16 | met |
| `cm_err_low_mv` | 0.54 | 0.58 | 1.41 | 2.06 | 2.34 | 1.02 | 0.22 | met |
| `cm_settle_cycles` | 6 | 8 | 13 | 7 | 7 | 8 | 6 | met |
| `cmfb_start_cycles` | 13 | 14 | 19 | 14 | 14 | 15 | 13 | met |

The offset row takes 40 mismatch samples at tt, ss_hot, ss_cold and ff_cold, the four corners of the pair's
own row. Its worst is -7.02 mV (mean - 3 sigma at ss_hot) and +7.11 mV, within ±16.2 mV.

The OTA draws 27.4 to 27.9 uA, and `ota_checks` finds 27.7 uA against the 28 uA of its 14 units at tt. The
CMFB draws no static current. Two OTAs take 55 to 56 uA of the specification's 150 uA, which leaves the latch
and the clock almost nothing of the 60 uA aim for the whole modulator.

At ss_cold the pair biases with 0.25 V of VSD on its tail, and the folding sinks keep 0.17 V of VDS. The
least margin of any conducting device is 67 mV, at ff_cold. These answer the review's finding L4 for
SKY130.

![Loop gain T of the extracted OTA in the first integrator at tt (make ota-plots)](img/ota_loop-sky130.png)

## The step with the integrator's own switches

The `ota_settle` bench is the first integrator as the modulator will run it. Each Cs1 top plate has two
`switch_top` cells, one to the OTA's input level (0.2 V) on Φ1e and one to its summing node on Φ2e. Each
Cs1 bottom plate has two `tgate_sw` cells, one to the input on Φ1 and one to the DAC level (VDD or VSS) on
Φ2. The CMFB runs on Φ1 and Φ2, and every cell is extracted. Each output carries the OTA's design load,
`ota_load_ff` (730 fF), which the phase-margin row is signed with. In phase 1 each output also drives the
second integrator's Cs2 (`cs2_load_ff`, 622 fF) through its own `tgate_sw`. The only ideal switches left
reset the summing nodes and VCMFB in the first nanosecond.

The phases come from four sources with the timing that the clock generator will be held to. These values
are in `design/sky130/bench.param`.

| value | bench parameter | what it sets |
|---|---|---|
| 10 ns | `nonoverlap` | from the end of one phase's fall to the start of the other phase's early rise |
| 5 ns | `early_lead` | how far Φ1e and Φ2e lead Φ1 and Φ2, at both edges |
| 0.2 ns | `clock_edge_time` | every edge, 0 to 100 % |
| 473 ns | | each phase, from the start of its rise to the end of its fall |

The early phases open the top plates 5 ns before the bottom plates, so the charge that the top switch leaves
does not depend on the input. They also close the top plates first, so that a top plate already sits on its
summing node when its bottom plate moves. The clock generator is held to a lead of at least 5 ns, a
non-overlap of at least 10 ns and edges of at most 1 ns. A run at ff_hot with 1 ns edges moved the step errors by at
most 0.025 % and the least top plate by under 1 mV.

After eight cycles of warm-up the bench runs five steps, one a cycle:

| step | input, differential | DAC level of the P side | what it tests |
|---|---|---|---|
| A | +crest of the peak-SNDR input (-4 dBFS) | VSS | the largest step, 1.63 VREF |
| B | -crest | VDD | the largest step of the other sign |
| C | (crest - VREF) / 2 | VSS | half of the largest step |
| D | (VREF - crest) / 2 | VDD | half of the largest step, the other sign |
| E | -crest | VSS | the largest fall of a bottom plate while it samples, VDD to the crest |

Each step's error is the differential output's change, from the end of its sampling (Φ1's fall) to the end
of its integrating phase (the start of Φ2e's fall), against Cs1/Ci1 times the step. The DAC level changes in
between. It kicks the floating plates through the open switches' 3 fF, and that kick belongs to the step.
`settle_err_pct` is the worse of A and B. `step_nonlin_pct` is the mean error of A and B less the mean error
of C and D. Taking the mean of the two signs removes a charge that every cycle adds whatever the step,
which in per cent reads with opposite signs for the two signs of a step and twice as large at half the step.
The difference between the signs is printed as `step_even_pct`.

### What happens at the step

When the bottom plate moves by up to 1.47 V, the charge reaches the summing node far faster than the OTA's
2 uA output branch can carry it away. Until the OTA catches up, the charge shares between Cs1, the node's
own capacitance and Ci1 in series with the output's load. By hand, with Cs1 = 265 fF (five units of the model's
53.05 fF), about 134 fF on the node (the array's own 58 fF, the OTA's input and the switches) and
Ci1 = 1 343 fF in series with about 850 fF on the output, the summing node falls by
1.47 × 265 / (265 + 134 + 520) = 0.42 V, to -0.22 V. The bench's least summing node at tt is -0.19 V, since
the OTA and the bottom plate's own resistance take some of the charge while it arrives. The summing node
then recovers at the slew rate over the next 300 ns.

The top plate follows the summing node only if its path to the node is stiffer than the bottom plate's path
to the DAC. With the first drawing of the switches it was not. `tgate_sw` (1.0 kohm) pulled the bottom plate
down faster than `switch_top` (2.4 kohm) could pass the charge, and the top plate fell below the summing
node for a few nanoseconds. The open Φ1e switch then conducted, and the step lost charge.

### Trials

Each trial ran the bench at tt, ff_hot and ss_cold. The first five used an earlier form of the bench, with
1 ns edges, the fixed 730 fF load only, and each step read from the start of Φ2e's rise. Their trial switches
were written as schematic devices, with the other cells extracted. The step-dependent error of these trials
is the worse sign's, not the mean.

| trial | top-plate switch | bottom-plate switch | least top plate (V), tt / ff_hot / ss_cold | step-dependent error (%), tt / ff_hot / ss_cold |
|---|---|---|---|---|
| the first drawing | nfet_lvt, 0.42 / 0.15 um | 2 fingers a side, nfet 2 um, pfet 4 um | -0.66 / -0.64 / -0.66 | 0.37 / 0.73 / 0.17 |
| standard threshold on top only | nfet, 0.42 / 0.15 um | as drawn | -0.68 / -0.66 / -0.63 | 0.65 / 0.93 / 3.06 |
| narrow bottom only | nfet_lvt, as drawn | 1 finger a side, nfet 0.42 um, pfet 0.84 um | -0.20 / -0.22 / -0.19 | 0.045 / 0.035 / 0.020 |
| both, adopted | nfet, 0.42 / 0.15 um | 1 finger a side, 0.42 / 0.84 um | -0.21 / -0.22 / -0.19 | 0.054 / 0.018 / 0.014 |
| both, bottom at L 0.5 um | nfet | 1 finger a side, 0.42 / 0.84 um, L 0.5 um | -0.20 / -0.21 / -0.18 | 0.054 / 0.054 / 0.020 |

The narrow bottom-plate switch is what makes the top plate track: at a few kohm it is slower than the
top-plate switch. It keeps the `tgate_ron` row (28.4 kohm at worst against 40). The standard-threshold top
switch does not change the waveforms, but it passes a quarter to a sixth of the low-threshold device's current at the
same gate voltage when the summing node dips (below).

Three more trials, in the final form of the bench at ff_hot, asked whether the dip itself can go:

| trial | least top plate (V) | what else | verdict |
|---|---|---|---|
| output load as the second integrator alone gives it (Cs2 on Φ1 only, no design load) | -0.38 | step-dependent error 0.59 % (worse sign), open switches 1.6 fC | the design load protects the node |
| the same, with 30, 60 and 120 kohm in series with the DAC switch | -0.29, -0.22, -0.15 | errors of 0.66 to 1.15 %, unequal between the signs | a slow DAC trades the dip for error |
| a low-threshold input pair at 0.5 V input common mode, Cs2 on Φ1 only, schematic, all corners | -0.31 to -0.52 | noise ratio 1.008 at ss_cold | without the design load the dip outgrows the higher common mode, and the noise row fails |

A 4 uA output branch (SP and SN of 2 fingers, QP and QN of 6), on the schematic with the final bench, gave a
step-dependent error of 0.114 % at worst (the worse sign) but brought the noise ratio to 0.987 at ss_hot and the saturation margin to 42 mV at ff_cold,
under its 50 mV row. These trials ran on scratch copies (`signoff sim signoff/dsm2-sky130.toml ota_settle`,
`ota_noise`, `ota_op` and `ota_loop`, with `--schematic` where the table says so), and none of them is kept.

### The top plate's bound

The summing node dips to about -0.2 V in every corner, and the top plate follows it. The row `ota_top_min`
holds it at -0.25 V or above. At -0.25 V the open Φ1e switch, a standard nfet with its gate on VSS, has its
gate 0.25 V over its source and 0.37 V under its threshold of 0.62 V at ff_hot, its leakiest corner. A
one-device deck with the kit's ff models at 85 C gives it 2.9 nA with 0.45 V across it. Its junctions are
forward-biased by 0.25 V and pass 5.5 pA. That deck ran outside the project and is not kept in it, so the
bench's own `open_charge_fc` below is the figure that stands. The summing node recovers at the slew rate,
about 1 mV/ns at tt and at ff_hot, so the plate stays within one e-fold of the current (33 mV) for about 33 ns. That loses about 0.1 fC, 0.024 % of
the 390 fC a side that the largest step moves, and a sixth of the 0.15 % budget of `ota_step_nonlin`. A low-threshold switch would pass 12.8 nA at the same voltage.

The bench reads the charge each open top-plate switch passes as `open_charge_fc`, through a 0 V source on
its far side. The largest of the twenty windows is 0.07 to 0.14 fC over the corners, the same size as the
estimate.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| `err_a_pct` | -0.167 | -0.142 | -0.136 | -0.252 | -0.185 | -0.146 | -0.220 |
| `err_b_pct` | -0.038 | -0.028 | -0.067 | -0.072 | -0.058 | -0.076 | -0.019 |
| `err_c_pct` | -0.049 | -0.050 | -0.044 | -0.048 | -0.051 | -0.021 | -0.075 |
| `err_d_pct` | 0.040 | 0.042 | -0.037 | 0.083 | 0.019 | -0.027 | 0.136 |
| `step_even_pct` | 0.064 | 0.057 | 0.034 | 0.090 | 0.063 | 0.035 | 0.106 |
| `sum_min_v` | -0.191 | -0.163 | -0.175 | -0.205 | -0.207 | -0.189 | -0.196 |
| `open_charge_fc` | 0.112 | 0.077 | 0.073 | 0.138 | 0.143 | 0.129 | 0.079 |
| `slew_vus` | 17.5 | 32.7 | 30.4 | 10.7 | 7.1 | 17.6 | 20.8 |
| `settle_a_ns` (last crossing of 0.1 %) | 435 | 444 | 431 | 435 | 413 | 431 | 440 |

![The first integrator's five steps at ff_hot, extracted: the output, and the top plates beside their summing nodes (make ota-plots)](img/ota_settle-sky130.png)

### The step-dependent error that is left

`ota_step_nonlin` misses at ff_hot (0.179 %) and at fs (0.1505 %). The error at the largest step is not left
over from slewing. A run at ff_hot with the clock at half the frequency, so each phase twice as long, gave
the same errors to 0.01 %. It comes with the extracted array. With the schematic of `capcc_int1` in its
place, and every other cell extracted, the same corner gives 0.094 %. With the schematic of `tgate_sw`,
`switch_top` or `cmfb_sc` in place of its extracted cell, it stays at 0.18 to 0.19 %. What in the array's
parasitics makes the error grow with the step is not traced yet (`signoff/pending`
row `dsm2-sky130:spec:ota_step_nonlin`).

## The summing node's allowance

The capacitor arrays' issue declared 80 fF on each of the first integrator's summing nodes for the OTA's
input and the switches. This guide splits it as 60 fF for the OTA and 20 fF for the switches.

- **The switches.** One closed and one open `switch_top` add 5.1 to 5.4 fF. The first measurement used the bottom-plate switch `tgate_sw`, which added 48 to 52 fF, mostly its
  A and B tracks and the columns that join them between its two rings. An nfet alone at 0.2 V needs none
  of that.
- **The OTA.** At the loop's unity-gain frequency the OTA adds 68.7 to 75.3 fF, over its 60 fF at every
  corner (`signoff/pending` row `dsm2-sky130:spec:ota_input`). On the schematic it adds 47.1 to 53.7 fF, so
  the layout's input wiring adds about 21.6 fF. At 10 Hz the folding nodes follow the outputs and multiply
  the pair's gate-drain capacitance, so the input reads 133 to 145 fF (`ota_input_lf_ff`). That is the input
  that the gain rows' β holds. Above the OTA's pole, near 1.5 kHz, the load holds the outputs and the input
  falls to its unity-gain value. The pair is sized for the noise row, which keeps only 12 % of margin, so a
  smaller pair would trade one row for the other.

The bench reads both figures from the run whose own gain is the loop gain: the voltage injection at 10 Hz,
the current injection at the unity-gain frequency. Each feedback factor is 1/real(1/β) of the complex ratio,
and Ci1 is measured on a third copy of the array (`ci_ff`). An earlier form took a ratio of real parts at
100 kHz, where v(ob) sits near -130 degrees, and a Ci1 of 24 drawn units; that read the input 3 % to 15 % off
and put the gain rows 0.1 dB high.

Together they stay within the 80 fF at five corners and reach 80.5 fF at ss_cold and 80.4 fF at ff_cold. At tt
the array's node holds 1 681 fF with a feedback capacitance of 1 343 fF (`capcc_beta_int1`). With the 80 fF
allowance β is 0.763, and with the 77 fF measured it is 0.764 by the same sum. The OTA has at least 53.6 dB
of gain at ±0.6 VREF against the 37.5 dB that T = 40 asks, so even at ff_cold no other row suffers. The
feedback factor is measured again in the integrator.

## The common-mode feedback

From either rail, with VCMFB at the sinks' bias, the output common mode comes within 5 mV of VCM in 6 to 13
cycles and ends within 2.5 mV of it at every corner. These figures, and those of the start below, are read
at the end of phase 2 with every Cs1 bottom plate at the common mode. In phase 1 only the sensing units tie
the outputs to VCMFB, so the output common mode sits further from VCM. With the DAC switching, it also
moves with the DAC's sign at the end of phase 2. No row bounds the common mode in either case. Two things set
the error at the end of phase 2, both found on the extracted cells at ff_hot.

- **The bias.** With an ideal CMFB the sinks' gate must sit a little off VBIAS to carry what the tail and
  output sources deliver. In the first drawing (`signoff run signoff/dsm2-sky130.toml` at commit c80f20d,
  ff_hot) the IBIAS diode and the VBP feed ran at 0.57 and 0.90 V of VDS against the sinks' 0.20 V, so the
  sinks' gate sat 3.2 mV above VBIAS at 1.98 V. The sampling units' top plates carry about 30 fF of wiring
  in that run's extracted `cmfb_sc`, and that made the output's error 4.8 mV of the 7.2 mV measured: the
  extracted `cmfb` deck run again with VBIAS raised by the 3.2 mV left 2.4 mV.
  The cascodes KB0 and KB1 put both at about the sinks' VDS, and the gate now sits 0.3 to 1.4 mV below VBIAS.
- **The switches.** Their charge and the clocks' coupling give the rest, about 2.4 mV at ff_hot.

The fix cost the OTA 0.15 dB of `gain_06` at ss_hot, 0.3 deg of phase margin at ff_cold and 0.35 mV of
saturation margin there, and 252 um^2 of area; every row keeps its margin.

### The CMFB's start

The `cmfb_start` bench starts the same loop four ways: VCMFB at VSS or at VDD, each with the outputs at
either rail, one transient each in one ngspice session of 40 cycles. From VCMFB at VSS the common mode is
within 5 mV in 8 to 10 cycles. From VCMFB at VDD it takes 12 to 19, the worst at ss_cold with the outputs
starting at VSS. There the summing nodes are pushed to about 0.54 V and recover slowly, and the common mode
overshoots before it settles. With one 5 x 5 um sampling unit a side, the first drawing, the same start took
22 cycles (`signoff sim signoff/dsm2-sky130.toml cmfb_start` at commit 4db66a5). Two 5 x 5 um units a side
with the output load raised to 790 fF gave 16 cycles, at 4 563 um^2. The adopted two 4 x 4 um units give 19
at 3 924 um^2 with the load unchanged.

`make cmfb-start-check KIT=sky130` (benches/cmfb_start_check.py) counts the start from VCMFB at VDD by
hand: an exponential approach of a known share a cycle, the moving units' charge over VCMFB's capacitance
(1 550 fF from a ramp deck of its own, 223 fF moving, 0.126 a cycle), from VDD down to VBIAS, then
sense / (sense + sample) a cycle down to 5 mV. At tt it gives 12.1 cycles against the bench's 13, within
the check's 20 %. It does not model the overshoot at ss_cold.

## Second simulations and hand checks

Each figure that signoff does not re-simulate is compared once with a second simulation or a hand
calculation, on the schematic at tt. The figures below are from `make ota-checks KIT=sky130` and
`make settle-check KIT=sky130` at commit 02a6eb4.

`make ota-checks KIT=sky130` (benches/ota_checks.py):

| check | bench | second figure | bound | verdict |
|---|---|---|---|---|
| T at 10 Hz, probe against open-loop A times `beta_ota` from a separate `.ac` | 4426 | 4426 | 5 % | pass |
| A times `beta_ota_ugf` at the probe's unity-gain frequency | 0.999 | 1 | 10 % | pass |
| phase margin, probe against 180 + phase of A | 81.91 deg | 81.87 deg | 5 deg | pass |
| white density against 16kT/(3 gm1) with the sources' and sinks' share | 31.8 nV/sqrt(Hz) | 20.9 nV/sqrt(Hz) | factor 2 in power | **fail** |
| folded white noise in band against white x sqrt(π/2 β f_u / OSR) | 13.68 uV | 13.95 uV | 15 % | pass |
| supply current against IBIAS times 14 units | 27.73 uA | 28 uA | 6 % | pass |
| `ota_input_lf_ff` against Im(Y)/ω of the OTA's input in the integrating phase, 10 Hz | 92.886 fF | 92.887 fF | 1 % | pass |
| `ota_input_ff` against Im(Y)/ω at the unity-gain frequency | 49.631 fF | 49.635 fF | 1 % | pass |
| `beta_ota` against Ci / (Ci + Cs + Cp + C_in) from an array deck | 0.78046 | 0.78046 | 0.5 % | pass |
| `dc_gain_db` against the integrator's own \|v_out/v_in\| at 10 Hz | 75.073 dB | 75.073 dB | 0.03 dB | pass |
| `gain_06_db` against \|v_out/v_in\| at ±0.6 vdd, the smaller | 67.104 dB | 67.105 dB | 0.03 dB | pass |

The input and gain checks drive a differential current into the summing nodes and read the OTA's input
admittance through 0 V sources. Like `ota_loop`, they hold the summing nodes at DC by 1e14 H inductors,
since through a resistor the gain read at 10 Hz moves with the resistor's value. Their bounds catch a
factor of 2, a ratio of real parts, the drawn Ci1 (1.4 %), the unity-gain frequency's β used at 10 Hz
(0.3 dB) and β at zero output used at the swing's edges (0.06 dB).

The white density fails by 1.53 in amplitude (2.3 in power). The pair is in moderate inversion (gm/Id
16.2 /V), so the check uses 4kT(2/3)gm for every device. The kit's BSIM4 models use holistic thermal noise,
which gives the 3 um sinks about 3.6 times that, and the sinks carry most of the white noise. The check stays
a listed miss (`bench:ota-white-hand`). The folded figure, which the row uses, agrees within 2 %.

`make settle-check KIT=sky130` (benches/settle_check.py) compares the settling with the single-pole
prediction τ = 1/(2π f_u β) from its own `.ac`: β 0.802 and f_u 17.1 MHz give 11.6 ns. A 20 mV step fits
9.9 ns, 0.85 of it, within the 0.8 to 1.25 the check allows. The largest step, now with the integrator's own
switches, fits 6.7 ns on its tail, 0.57 of it, which fails (`bench:settle-check-large`). That step slews for
most of its first 390 ns and overshoots by about 3 % before its tail, so the tail is no single-pole
settling. The cause of its speed was not traced.

The hand estimate of the summing node's dip is in "What happens at the step" above: 0.42 V by charge
sharing against 0.39 V in the bench at tt, within 10 %.

## What is not done here

- The SG13G2 OTA is not signed off. The section "SG13G2" below says where it stands.
- The `cmfb` and `cmfb_start` benches still use ideal switches on the Cs1 top plates and ideal clock phases;
  `ota_settle` has the integrator's own switches. The clock generator comes with a later step and is held to
  the timing in `design/sky130/bench.param`.
- The integrators must draw the OTA's design load, `ota_load_ff`, as a capacitor at each output: the phase
  margin row and the step's summing-node dip are signed with it (`signoff/pending` row `cells:integrators`).
- The OTA's noise is not yet in the coefficient study's loop model (`study:ota-noise`).

## SG13G2

The SG13G2 `ota_fc` keeps SKY130's rows and branch currents on `sg13_lv_nmos` and `sg13_lv_pmos`; only its
sizes differ (`design/sg13g2/sizes.tcl`). The pair is a short, wide pfet (W 6 um, L 0.25 um, 8 fingers a
side) at 0.2 V input common mode, the output sources and pfet cascodes are wide for about 0.12 V of VDSAT
each, and the nfet cascodes are long. The kit's PSP models draw gate current, so `ota_loop` and `ota_noise`
hold the summing nodes by inductors at DC, and `ota_noise` takes its in-band flicker from an open-loop copy
of the OTA and the gate current's shot noise per clock period by hand (`gate_uv`).

The figures below come from `signoff run signoff/dsm2-sg13g2.toml` on the extracted cells. The OTA is not
yet signed off on this kit: seven rows are missed or not measured, each listed in `signoff/pending` with
its reason.

| row | bound | SKY130 worst | SG13G2 tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| `ota_gain_06` (dB) | 37.5 / 37.7 | 53.6 | 38.7 | 34.3 | 49.0 | 25.3 | no value | 32.3 | 44.8 |
| `ota_pm` (deg) | 60 | 72.5 | 63.3 | 63.2 | 62.1 | 64.1 | no value | 63.5 | 63.2 |
| `ota_input` (fF) | 60 / 55 | 75.3 | 143 | 139 | 145 | 143 | no value | 144 | 142 |
| `ota_noise` (of kT/C) | 1 | 0.884 | 0.927 | 0.972 | 0.905 | 0.926 | 0.871 | 0.919 | 0.936 |
| `ota_settle` (%) | 2.4 | see above | 0.68 | 0.50 | 0.30 | 1.22 | 0.95 | 0.47 | 0.57 |
| `ota_step_nonlin` (%) | 0.15 | 0.179 | 0.476 | 0.224 | 0.096 | 1.083 | 0.793 | 0.298 | 0.440 |
| `ota_top_min` (V) | -0.25 | -0.224 | -0.560 | -0.488 | -0.478 | -0.569 | -0.611 | -0.535 | -0.524 |
| `ota_sat_margin` (mV) | 50 | see above | -28.7 | -79.1 | 55.0 | -110 | 26.6 | -18.6 | -37.5 |

Where two bounds are given, the first is SKY130's and the second SG13G2's. The SG13G2 current is 28.2 to
29.7 uA against 60, its offset 3 sigma of 40 samples within 3.5 mV against 10.8 mV, and the switches add
6.2 fF a node against 15. The CMFB's settling and error rows are met (9 cycles and 1.9 mV at worst), and
its start from the rails takes 21 to 23 cycles against 20.
