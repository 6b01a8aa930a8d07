# OTA datasheet: folded-cascode `ota_fc` and switched-capacitor CMFB `cmfb_sc`, SKY130

This guide tells you what the integrators' amplifier is, why it is sized as it is, which rows sign it off,
and what the extracted cells give at the seven locked corners. The SG13G2 cells are drawn with provisional
sizes and signed off for DRC, LVS and extraction only; their sizing and rows are the next step.

Unless a table says otherwise, every figure comes from `signoff run signoff/dsm2-sky130.toml` on the
extracted cells at commit 5c4a703, which ended `SIGNOFF OPEN`. The one OTA row it missed, `ota_input`, is
listed in `signoff/pending` with its reason, and it is discussed below.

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

`cmfb_sc` is the classic switched-capacitor common-mode feedback. A sensing unit from each output to VCMFB
holds the sinks' gate at VBIAS plus the output common mode's error. A sampling unit a side takes VCM and
VBIAS in phase 1 and joins the sensing units in phase 2, which refreshes their charge every cycle. The four
units are the first array's (5 x 5 um, 53.8 fF) inside a ring of 12 dummy units, and the eight switches are
low-threshold transmission gates, one finger of each kind (`xschem/cmfb_sc.sch`).

The summing nodes' switches are not part of the OTA, but their capacitance is part of its budget. At the
0.2 V input common mode an nfet alone conducts, so the integrator's top-plate switch is `switch_top`, one
low-threshold nfet finger of W 0.42 um and L 0.15 um in a p-tap ring (doc/primitives.md).

## Layout

Both cells are drawn by the library's primitives (`layout/blocks/README.md`). `lsl::ota_fc` stacks three
nfet rows in a p-tap ring under four pfet rows in an n-tap ring, each row common-centroid in x with a dummy
finger at each end. The pair and both cascode rows are in ABBA order. `lsl::cmfb_sc` places one
`lsl::capcc` array and one `lsl::tgate` bank of eight switches.

| cell | SKY130 (um^2) | SG13G2 (um^2) | plan's share | plan's aim |
|---|---|---|---|---|
| `ota_fc` | 5 517 | 5 511 | 4 000 | 1 500 |
| `cmfb_sc` | 3 716 | 3 616 | 2 000 | 400 |

Both cells are over their shares (`signoff/pending` rows `area:ota_fc` and `area:cmfb_sc`). The OTA is
seven rows of separate fingers, each row with two routing channels, and the 3 um nfet fingers that the noise
row needs make the widest row. The CMFB's four units need a 4 x 4 array with its dummy ring. Only narrow rows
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
| `ota_gain_06` | `ota_loop.gain_06_db` | at least 37.5 dB | A = T / β with the output held at +0.6 VREF and at -0.6 VREF, the smaller; the loop must keep its gain over the whole swing the scaling allows, so the row is at the swing's edge |
| `ota_pm` | `ota_loop.pm_deg` | at least 60 deg | a settling step without ringing |
| `ota_input` | `ota_loop.ota_input_ff` | at most 60 fF | the OTA's share of the 80 fF allowance on each summing node, measured at the loop's unity-gain frequency, where settling happens |
| `switch_summing_cap` | `switch_cap.switch_ff` | at most 20 fF | the switches' share: one closed and one open `switch_top` on the node |
| `ota_settle` | `ota_settle.settle_err_pct` | at most 2.4 % | the study's T = 40 gives an integrator gain of T / (1 + T), an error of 2.4 %; an incompletely settled step must err no more |
| `ota_noise` | `ota_noise.noise_ratio` | at most 1 | the OTA's in-band noise no larger than the first array's kT/C, both referred to the modulator's input |
| `ota_current` | `ota_op.idd_ua` | at most 60 uA | two OTAs with their CMFBs within the specification's 150 uA, with 30 uA left for the latch and the clock; the aim for the whole modulator is 60 uA |
| `ota_sat_margin` | `ota_op.sat_margin_mv` | at least 50 mV | every conducting device's VDS - VDSAT at the operating point |
| `ota_offset` | `ota_offset.offset_mv` | within ±16.2 mV, 3 sigma of 40 samples | 1 % of VREF at 1.62 V (doc/matching.md): the offset adds to the modulator's input one to one, and 1 % moves the peak-SNDR input by 0.14 dB and the first integrator's swing by 0.01 VREF |
| `cmfb_error_high`, `cmfb_error_low` | `cmfb.cm_err_high_mv`, `cm_err_low_mv` | at most 5 mV | the output common mode after 20 cycles from each rail |
| `cmfb_settle` | `cmfb.cm_settle_cycles` | at most 20 | cycles until the output common mode is within 5 mV of VCM, the worse start |

The noise figure is the input-referred density of `.noise` in the integrating connection. Its white part is
sampled at the end of each phase, so it folds: white density squared times the closed-loop noise bandwidth,
over the oversampling ratio. The flicker part is integrated over the band from 62.5 Hz (the first bin of a
16384-point record) to 4 kHz. The kT/C is sqrt(4kT / Cs1 / 128) for Cs1 = 5 units, at the corner's
temperature.

## Results by corner

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | row |
|---|---|---|---|---|---|---|---|---|
| `gain_06_db` | 67.3 | 53.8 | 68.6 | 67.1 | 71.5 | 66.4 | 67.8 | met |
| `dc_gain_db` | 75.1 | 74.7 | 75.6 | 74.4 | 74.5 | 74.4 | 75.7 | |
| `loop_gain_db` (T at 10 Hz) | 72.5 | 72.2 | 73.1 | 71.6 | 71.7 | 71.8 | 73.1 | |
| `ugf_mhz` | 11.7 | 10.0 | 13.4 | 10.4 | 14.3 | 11.5 | 11.8 | |
| `pm_deg` | 75.1 | 76.6 | 74.7 | 74.7 | 72.5 | 75.1 | 75.1 | met |
| `beta_ota` (array's `beta_array`) | 0.739 (0.800) | 0.749 (0.803) | 0.748 (0.803) | 0.728 (0.796) | 0.727 (0.796) | 0.741 (0.800) | 0.737 (0.800) | |
| `ota_input_ff` | 70.9 | 59.5 | 65.0 | 79.4 | 87.2 | 70.9 | 71.0 | missed but at ss_hot |
| `switch_ff` | 4.98 | 5.08 | 5.04 | 4.88 | 4.87 | 4.82 | 5.12 | met |
| `settle_err_pct` | 0.127 | 0.119 | 0.110 | 0.158 | 0.150 | 0.148 | 0.129 | met |
| `settle_a_ns` (to 0.1 %) | 427 | 436 | 420 | 430 | 408 | 423 | 433 | |
| `slew_vus` | 6.90 | 6.74 | 6.66 | 7.05 | 7.11 | 6.89 | 6.92 | |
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
| `cm_err_high_mv` | 0.44 | 0.73 | 1.59 | 1.79 | 2.15 | 1.07 | 0.36 | met |
| `cm_err_low_mv` | 0.25 | 0.71 | 1.31 | 1.74 | 2.05 | 0.87 | 0.46 | met |
| `cm_settle_cycles` | 8 | 8 | 15 | 9 | 9 | 9 | 9 | met |

The offset row takes 40 mismatch samples at tt, ss_hot, ss_cold and ff_cold, the four corners of the pair's
own row. Its worst is -7.02 mV (mean - 3 sigma at ss_hot) and +7.11 mV, within ±16.2 mV.

The OTA draws 27.4 to 27.9 uA, and `ota_checks` finds 27.7 uA against the 28 uA of its 14 units at tt. The
CMFB draws no static current. Two OTAs take 55 to 56 uA of the specification's 150 uA, which leaves the latch
and the clock almost nothing of the 60 uA aim for the whole modulator.

At ss_cold the pair biases with 0.25 V of VSD on its tail, and the folding sinks keep 0.17 V of VDS. The
least margin of any conducting device is 67 mV, at ff_cold. These answer the review's finding L4 for
SKY130.

![Loop gain T of the extracted OTA in the first integrator at tt (make ota-plots)](img/ota_loop-sky130.png)

![The largest step and its return, extracted, tt (make ota-plots)](img/ota_settle-sky130.png)

The step bench's ideal switches move the sampling plates at once, so the outputs first jump the other way
by about 0.55 V and then slew. The output branch carries 2 uA, so the step slews for most of its first
300 ns and reaches 0.1 % at 408 to 436 ns of the 478 ns phase. What is left at the phase's end, 0.11 to
0.16 %, is mostly the array's ratio error and the finite gain, far inside the 2.4 % the loop allows.

## The summing node's allowance

The capacitor arrays' issue declared 80 fF on each of the first integrator's summing nodes for the OTA's
input and the switches. This guide splits it as 60 fF for the OTA and 20 fF for the switches.

- **The switches.** One closed and one open `switch_top` add 4.8 to 5.1 fF, of which the schematic holds
  0.9 fF. The first measurement used the bottom-plate switch `tgate_sw`, which added 48 to 52 fF, mostly its
  A and B tracks and the columns that join them between its two rings. An nfet alone at 0.2 V needs none
  of that.
- **The OTA.** At the loop's unity-gain frequency the OTA adds 59.5 to 87.2 fF, over its 60 fF at six
  corners (`signoff/pending` row `dsm2-sky130:spec:ota_input`). On the schematic it adds 55 fF at tt and
  70 fF at ff_cold, so the layout's input wiring adds about 17 fF. At 100 kHz, where the OTA's gain
  multiplies its gate-drain capacitance, it reads 116 to 154 fF (`ota_input_lf_ff`). The pair is sized for
  the noise row, which keeps only 12 % of margin, so a smaller pair would trade one row for the other.

Together they stay within the 80 fF at five corners and reach 84 fF at ff_hot and 92 fF at ff_cold. At tt
the array's node holds 1 681 fF with a feedback capacitance of 1 343 fF (`capcc_beta_int1`). With the 80 fF
allowance β is 0.763, and with the 76 fF measured it is 0.764 by the same sum. The OTA has at least 53.8 dB
of gain at ±0.6 VREF against the 37.5 dB that T = 40 asks, so even at ff_cold no other row suffers. The
feedback factor is measured again in the integrator.

## The common-mode feedback

From either rail the output common mode comes within 5 mV of VCM in 8 to 15 cycles and ends within 2.2 mV of
it at every corner. Two things set that error, both found on the extracted cells at ff_hot.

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

## Second simulations and hand checks

Each figure that signoff does not re-simulate is compared once with a second simulation or a hand
calculation, on the schematic at tt, at commit 5c4a703.

`make ota-checks KIT=sky130` (benches/ota_checks.py):

| check | bench | second figure | bound | verdict |
|---|---|---|---|---|
| T at 10 Hz, probe against open-loop A times `beta_ota` from a separate `.ac` | 4458 | 4425 | 5 % | pass |
| A times `beta_ota` at the probe's unity-gain frequency | 0.936 | 1 | 10 % | pass |
| phase margin, probe against 180 + phase of A | 81.83 deg | 81.79 deg | 5 deg | pass |
| white density against 16kT/(3 gm1) with the sources' and sinks' share | 31.6 nV/sqrt(Hz) | 20.9 nV/sqrt(Hz) | factor 2 in power | **fail** |
| folded white noise in band against white x sqrt(π/2 β f_u / OSR) | 13.63 uV | 13.82 uV | 15 % | pass |
| supply current against IBIAS times 14 units | 27.73 uA | 28 uA | 6 % | pass |

The white density fails by 1.51 in amplitude (2.3 in power). The pair is in moderate inversion (gm/Id
16.2 /V), so the check uses 4kT(2/3)gm for every device. The kit's BSIM4 models use holistic thermal noise,
which gives the 3 um sinks about 3.6 times that, and the sinks carry most of the white noise. The check stays
a listed miss (`bench:ota-white-hand`). The folded figure, which the row uses, agrees within 2 %.

`make settle-check KIT=sky130` (benches/settle_check.py) compares the settling with the single-pole
prediction τ = 1/(2π f_u β) from its own `.ac`: β 0.802 and f_u 17.1 MHz give 11.6 ns. A 20 mV step fits
9.9 ns, 0.85 of it, within the 0.8 to 1.25 the check allows. The largest step's tail fits 7.7 ns, 0.67 of it,
which fails (`bench:settle-check-large`). That step slews for most of its first 290 ns, and the tail after the
slewing is faster than the small-signal loop. The cause was not traced.

## What is not done here

- The SG13G2 OTA and CMFB are drawn with SKY130's row plan on the lv devices and pass DRC, LVS and
  extraction; they have no bench or row yet.
- The settling and CMFB benches use ideal switches and clock phases for the integrator itself. The
  integrator's own switches and the clock generator come with later steps.
- The OTA's noise is not yet in the coefficient study's loop model (`study:ota-noise`).
