# Matching: the input pair and the cascoded mirror, SKY130 and SG13G2

This guide tells you how the input pair (`diffpair_in`) and the cascoded nfet mirror (`mirror_n112`) are
measured, why their rows have the bounds they have, and what the extracted cells give on both kits. Every
figure names the run that made it. Runs outside signoff are marked "scratch" and are not in the repository.

## Benches

Both benches are plain ngspice decks in `benches/`, one deck for both kits, standing in for xschem
schematics that are not drawn yet. signoff supplies the models, corners, seeds and extracted cells. It also
includes the kit's `design/<kit>/bench.param` in every run, mismatch samples too, through the `[spice]
include` of `signoff/primitives-<kit>.toml`. That file holds the kit's bias values below, each with a short
reason.

| bench | deck | what it does | prints |
|---|---|---|---|
| `diffpair_offset` | `benches/diffpair_offset.sp` | holds DA and DB at vdd - `pair_drain_drop` by sources that carry the drain currents, feeds an ideal tail of `pair_tail_current` from S to ground with the body at 0 V, and drives the gates at `pair_common_mode` +- vid/2. A B-source servo sets vid = -K (I(DA) - I(DB)) with K = 1e7 V/A, a loop gain of about 2000, and holds its swing to +-0.1 V | `offset_mv` = V(GA) - V(GB) at balance, signed, and `imbalance_ppm`, `tail_v`, `pair_vds_v` |
| `mirror_ratio` | `benches/mirror_ratio.sp` | feeds `mirror_reference_current` from an ideal source into D0 with G tied to D0 through a 0 V ammeter, sets GC = `cascode_gate_tracking` x V(G) + `cascode_gate_offset`, and holds D1 and D2 at vdd/2. A DC sweep of a 0 V source in series with D1 gives three points, vdd/2 and +-50 mV | `err1_pct` and `err2_pct` (signed), `ratio_err_pct` (the larger magnitude), `rout_mohm`, the node voltages G and X0..X2, and the reference cascode's VDS |

The servo needs its limit. Without it, 9 of 40 SG13G2 samples converged to gates at about +-15 V, where
gate tunnelling current into the drains stood in for the balance and gave offsets of +-30 V. With the tanh
limit every sample of both kits balances. In the four-corner run below the servo leaves at most 81 ppm of
one side's current on SKY130 and 47 ppm on SG13G2, about 4 uV of offset at most.

### Bias, and why

| value | SKY130 | SG13G2 | why |
|---|---|---|---|
| `pair_tail_current` | 20 uA | 20 uA | the OTA's planned pair current, 10 uA a side |
| `pair_drain_drop` | 0.3 V | 0.3 V | the folded cascode's folding nodes sit one pfet current source's VDSAT and some margin under the supply |
| `pair_common_mode` | 1.0 V | 0.65 V | above vdd/2, so that the tail node keeps 0.2 V for a real tail nfet (below) |
| `mirror_reference_current` | 10 uA | 10 uA | one unit of the OTA's sinks, so D2 (two units) carries 20 uA |
| `cascode_gate_tracking`, `cascode_gate_offset` | 0 and 1.1 V, a fixed GC of 1.1 V | 1 and 0.2 V, GC = V(G) + 0.2 V | the reference diode's VGS must hold both the mirror device's and the reference cascode's VDSAT (below) |

D1 and D2 sit at vdd/2 on both kits, the OTA's output common mode, where its CMFB holds the outputs for
symmetric swing.

With the drains 0.3 V under the supply the pair's VDS is 0.45 V or more at every corner (`pair_vds_v`), far
above its VDSAT. The offset hardly depends on this value, because both drains sit at the same level.

The input common mode is set by the tail node. A real tail nfet, four mirror units (W/L 8) at 20 uA, needs
its VDSAT, 0.11 to 0.15 V in the kit models (BSIM4 `vdsat`, PSP `vdss`, tt and ss_cold, scratch), so the
node must stay at 0.2 V or more. At vdd/2 it does not, at the -10 % corners:

| kit | common mode | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sky130 | vdd/2 (0.9, 0.81, 0.81, 0.99 V) | 0.203 | 0.141 | 0.076 | 0.257 |
| sky130 | 1.0 V (chosen) | 0.286 | 0.298 | 0.232 | 0.265 |
| sg13g2 | vdd/2 (0.6, 0.54, 0.54, 0.66 V) | 0.297 | 0.235 | 0.160 | 0.355 |
| sg13g2 | 0.65 V (chosen) | 0.341 | 0.329 | 0.257 | 0.347 |

The table gives the tail node voltage `tail_v` in V on the extracted pair, without mismatch, from
`signoff sim signoff/primitives-<kit>.toml diffpair_offset --corner <corner> --samples 0`. The vdd/2 rows
come from the same command on a copy of the configuration whose bench.param sets `pair_common_mode` to
{vdd/2} (scratch). This is review finding L4 seen on the pair alone: at vdd/2 the pair leaves a tail no
room at cold. An input common mode above mid-rail is the OTA's own, set by its top-plate switches, and
those switches then need the transmission gate (`lsl::tgate`).

The cascode gate has a wide window on SKY130. With GC at 1.1 V the worst device's margin VDS - VDSAT, read
from the schematic with the kit's device probes (scratch), is 0.181, 0.161, 0.158 and 0.194 V at tt, ss_hot,
ss_cold and ff_cold, each time on a mirror device. On SG13G2 at the first sizes (mirror L 1 um, cascode
L 0.5 um) every device kept VDS over the model's VDSS at all four corners only for a fixed GC from about
0.59 to 0.61 V (margins 0.005 to 0.016 V at 0.60 V, scratch), and the reference cascode at its edge put 0.6
to 0.9 % into the ratio. With the longer devices the cell now has (L 4 and 2 um, W 4 um), a GC that tracks
the mirror's gate by 0.2 V keeps the mirror drains at 0.20 to 0.22 V (`vx0_v` to `vx2_v`) and the reference
cascode's VDS at 0.15 to 0.22 V (`vds_c0_v`) at all four corners of the run below. The OTA's own cascode
bias will be made the same way, from a replica of the sink. One deck serves both kits: a tracking of 0
makes GC the fixed `cascode_gate_offset`.

## Bounds, and why

### The OTA's offset budget

In the first integrator the OTA's offset moves the summing node, so each cycle transfers
Cs (u - v VREF + Vos). With a1 = b1 the offset appears at the modulator's input one to one. Two things set
how much of it the modulator can take.

- **Input range.** 1 % of VREF added to the peak-SNDR input (-4 dBFS or 0.631 VREF on SKY130, -3 dBFS or
  0.708 VREF on SG13G2, doc/study.md) raises its peak by 20 log10(0.641/0.631) = 0.14 dB and 0.12 dB. That
  is under a quarter of the study's 0.5 dB amplitude step, so the peak-SNDR input stays where the study put it.
- **Swing.** The study's first integrator swings about as far as its input (x1 is 0.626 VREF at a 0.631 VREF
  input on SKY130), so 1 % of VREF adds about 0.01 VREF to the swing. The swing row allows 0.7 VREF against
  the study's 0.626 and 0.649, margins of 0.074 and 0.051 VREF. 1 % takes a fifth of SG13G2's margin, and
  more would leave too little for gain and coefficient errors.

So the whole OTA's offset, 3 sigma, gets **B = 1 % of VREF at the lowest supply**. VREF is the supply, and
the -10 % corners make an offset in mV the largest share of full scale. B is 16.2 mV on SKY130 (1.62 V) and
10.8 mV on SG13G2 (1.08 V). A tenth of B goes to systematic errors, added linearly, half of it to the nfet
mirror (0.05 B) and half to the pfet mirror. Nine tenths go to random mismatch, added in quadrature, in
equal shares for the input pair and the loads.

### `pair_offset` (both kits)

The bound is 0.9 B / sqrt(2) = 0.636 B: **+-10.3 mV on SKY130 (10.31), +-6.8 mV on SG13G2 (6.87, rounded
down).** The row takes 40 mismatch samples at each of the four primitives corners, tt, ss_hot, ss_cold and
ff_cold, with statistic "3sigma". signoff judges mean - 3 sigma against the min and mean + 3 sigma against
the max, so a negative offset cannot pass by its sign.

No systematic row (offset at the corners without mismatch) was added. The extraction is "c", which carries
no wire resistance, and every finger of both sides is the same device with the same ad, as, pd and ps. The
offset without mismatch is therefore zero by construction, under 4e-10 mV at all four corners on both kits
(`signoff sim ... diffpair_offset --samples 0`). Such a row could not see a layout asymmetry.

### `mirror_ratio_err` (both kits)

In the folded cascode the output sinks are unit branches of this mirror and carry the pair's side current.
A sink that takes e I more than the other side must be cancelled by the pair, which needs an input offset of
e I / gm = e / (gm/Id). The bench measures each branch against the reference. Two branches that err in
opposite senses differ by up to twice the larger error, so the systematic offset is at most 2 e / (gm/Id).
The row holds it to the nfet mirror's 0.05 B with gm/Id = 15 V^-1, a floor under the pair's 17.0 to 26.5 in
the kit models over all four corners (scratch) and under the hand values below:

e <= 0.05 B (gm/Id) / 2 = 0.025 x 16.2 mV x 15 V^-1 = **0.6 % on SKY130**, 0.025 x 10.8 mV x 15 V^-1 = **0.4 %
on SG13G2**.

Where the error is the same in every branch (the bench shows err1 = err2 to 0.007 % on both kits), it only
scales the OTA's currents and the CMFB absorbs it, so the bound is then conservative. The bound is written on
the error against the reference, because a branch-to-branch figure alone would miss an error that the OTA's
two sides do not share.

### `mirror_rout` (both kits)

The OTA's gain comes from the model. `make study` runs the realised loop with each integrator's pole at
1 - (Cin/Ci) β / (1 + T) and its gain at 1 / (1 + 1/T), for trial loop gains T = A β, and takes the smallest
T from which every larger trial meets the 78 dB stretch row and a DR 10 dB over the 72 dB row. That gives
T = 40 on both kits (doc/study.md, `[ota] loop_gain_min` in design/<kit>/coefficients.toml). The OTA's gain is
then A = T / β with the β that the arrays' `capcc_beta` rows measure. With the OTA's own allowance on the
summing node the second integrator's β is about 0.91 of its ideal 0.585 (SKY130) or 0.575 (SG13G2)
(doc/primitives.md), so A must reach about 40 / (0.91 x 0.575) = 76. With the pair at 10 uA a side,
gm >= 15 V^-1 x 10 uA = 150 uS, so the folded cascode's output resistance must reach A / gm = 0.51 Mohm.

The bound was derived from the first study, which modelled a finite gain as the leak 1 - 1/A and asked for
A = 200: Rout >= 200 / 150 uS = 1.33 Mohm for the folded cascode, the nfet cascode sink at twice that so that
the pfet side may be as low too. The bound stays **at least 2.67 Mohm** on both kits, at the unit current of
10 uA that the OTA's sinks carry. It is now 2.6 times what the loop-gain study asks for, and the OTA issue
derives the OTA's own row from T and the measured β.

A first draft of this row took the study's assumed integrator leak (0.999, a placeholder in
design/<kit>/integrators.toml until the integrators are measured) as the requirement and asked for
13.4 Mohm. No configuration carried that bound.

## Measured

The four-corner run is `signoff run signoff/primitives-<kit>.toml` on the configurations that run
`pair_offset` at tt, ss_hot, ss_cold and ff_cold (extracted cells, Magic "c", 40 samples a corner with
seeds 1 to 40). Both kits end `SIGNOFF PASS`.

| kit | row | bound | tt | ss_hot | ss_cold | ff_cold | verdict |
|---|---|---|---|---|---|---|---|
| sky130 | pair_offset (mean -+ 3 sigma, mV) | +-10.3 | -8.20 / +8.34 | -8.22 / +8.36 | -8.21 / +8.36 | -8.19 / +8.33 | pass |
| sky130 | mirror_ratio_err (%) | <= 0.6 | 0.0345 | 0.0210 | 0.0068 | 0.0445 | pass |
| sky130 | mirror_rout (Mohm) | >= 2.67 | 57.1 | 44.9 | 49.6 | 64.0 | pass |
| sg13g2 | pair_offset (mean -+ 3 sigma, mV) | +-6.8 | -4.99 / +5.62 | -4.98 / +5.62 | -4.98 / +5.59 | -5.00 / +5.61 | pass |
| sg13g2 | mirror_ratio_err (%) | <= 0.4 | 0.306 | 0.311 | 0.140 | 0.361 | pass |
| sg13g2 | mirror_rout (Mohm) | >= 2.67 | 8.83 | 5.46 | 8.64 | 10.30 | pass |

The 40-sample statistics of `offset_mv` in the same run, with the same seeds at each corner, read from each
sample's `build/signoff/primitives-<kit>/spec/diffpair_offset/<corner>_sample_<n>/run.log`:

| kit | | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sky130 | mean (mV) | 0.070 | 0.069 | 0.073 | 0.073 |
| sky130 | sigma (mV) | 2.758 | 2.764 | 2.761 | 2.754 |
| sky130 | tail node (V) | 0.284 to 0.290 | 0.296 to 0.302 | 0.230 to 0.236 | 0.263 to 0.269 |
| sg13g2 | mean (mV) | 0.314 | 0.319 | 0.307 | 0.308 |
| sg13g2 | sigma (mV) | 1.768 | 1.767 | 1.763 | 1.769 |
| sg13g2 | tail node (V) | 0.339 to 0.343 | 0.328 to 0.332 | 0.255 to 0.259 | 0.345 to 0.349 |

The sigma agrees within 0.4 % across the four corners on both kits, and the mean moves by at most 0.012 mV.
ss_cold, where the tail node is lowest, gives the same offset as the other corners.

SG13G2 was measured at the cell's present sizes (pair 6 fingers a side of W 2.5 um, L 0.7 um, mirror L 4 um
and cascode L 2 um, both W 4 um) and with the tracking GC. With the first sizes (pair 4 fingers of L 0.5 um,
mirror L 1 um, cascode L 0.5 um, W 2 um, GC fixed at 0.60 V) a three-corner run of the same configuration
gave pair -8.11 / +8.54 mV, ratio 0.59 to 0.91 % and output resistance 2.77 to 4.13 Mohm. The pair was over
its share and the ratio over its bound. That run's offset statistics at tt, ss_hot and ff_cold were means of
0.215, 0.212 and 0.218 mV and sigmas of 2.774, 2.769 and 2.780 mV.

A longer run at tt, `signoff sim signoff/primitives-<kit>.toml diffpair_offset --corner tt --samples 300`,
gave a mean of 0.061 mV and a sigma of 2.574 mV on SKY130, and 0.162 mV and 2.591 mV on SG13G2 at the first
sizes. Both means are within 1.1 standard errors of zero.

## Pelgrom hand comparison

The extracted netlist has one device per finger, each with its own draw. On SKY130 one side of the pair is
4 fingers of W = 2.5 um, L = 0.5 um.

**SKY130.** `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice` sets
`sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03` (V um, one device's sigma; the file's note gives two devices'
mismatch as this constant times sqrt(2/area)). In `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`,
subcircuit `sky130_fd_pr__nfet_01v8`, `swx_vth` adds `sw_mm_vth0 ... AGAUSS(0,1.0,1)/sqrt(l*w*mult)` when
`MC_MM_SWITCH = 1` (section `tt_mm` of `sky130.lib.spice`, which signoff loads for samples), and `delvto`
multiplies it by (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) = 1.120 x 1.063 x 1.044
= 1.243. The model has no mobility mismatch (its `mulu0` lines are comments).

| step | SKY130 |
|---|---|
| one finger | 3.356 mV / sqrt(1.25) x 1.243 = 3.730 mV |
| one side, 4 fingers | 3.730 / sqrt(4) = **1.865 mV** |
| the pair's offset, two sides | sqrt(2) x 1.865 = **2.638 mV** |

**SG13G2.** `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib` sets
`sg13g2_lv_nmos_delvto_mm = 0.0039` (V um), `factuo_mm = 0.005`, `dw_mm = 4e-9` and `dl_mm = 2e-9`. In
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib`, subcircuit `sg13_lv_nmos`,
`delvto = agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)` (section `mos_tt_mismatch` of
`cornerMOSlv.lib`), and the file's note says these are one-sigma values. The mobility term adds
sqrt(2) x 0.5 % / sqrt(area) / sqrt(fingers) of current, divided by gm/Id (21). The width and length draws
(4 nm and 2 nm a finger, not scaled by area) are left out of the hand figure.

| step | SG13G2, first sizes (4 fingers of 2.5 x 0.5 um) | SG13G2, present sizes (6 fingers of 2.5 x 0.7 um) |
|---|---|---|
| one finger | 3.9 mV / sqrt(1.25) = 3.488 mV | 3.9 mV / sqrt(1.75) = 2.948 mV |
| one side | 3.488 / 2 = **1.744 mV** | 2.948 / sqrt(6) = 1.204 mV |
| the pair's offset from threshold alone | sqrt(2) x 1.744 = **2.467 mV** | sqrt(2) x 1.204 = 1.702 mV |
| with the mobility term | 0.32 % of current, 0.15 mV, in quadrature 2.471 mV | 1.705 mV |

| kit | hand sigma (mV) | 40 samples, tt (mV) | ratio | 300 samples, tt (mV) | ratio |
|---|---|---|---|---|---|
| sky130 | 2.638 | 2.758 | 1.05 | 2.574 | 0.98 |
| sg13g2, first sizes | 2.471 | 2.774 | 1.12 | 2.591 | 1.05 |
| sg13g2, present sizes | 1.705 | 1.768 | 1.04 | — | — |

A sigma from 40 samples carries about 11 % of its own error (1 / sqrt(2 x 39)). Every ratio sits inside
that, and a factor of 2 would show, as from one draw per side instead of per finger, or from per-device and
pair sigmas confused. That factor is real on one path. `signoff sim ... --schematic --samples 40` on SKY130
gives a sigma of 6.39 mV, because the schematic's `m=4` on one subcircuit call draws one sample for all four
fingers (the kit's subcircuit scales by its own `mult`, which `m` does not set). SG13G2's model divides by
`m`, and its schematic gives 2.38 mV. The row is judged on the extracted netlist, one device per finger.

## Other figures checked by hand

These figures are quoted above and signoff does not re-simulate them. Each was compared once with a hand
figure.

- **The pair's gm/Id**, scratch, at 10 uA a side and the chosen common mode, is 19.2 on SKY130 and 21.2 on
  SG13G2 at tt. EKV gives gm/Id = 2 / (n Ut (1 + sqrt(1 + 4 IC))) with IC = I / (2 n uCox Ut^2 W/L), n = 1.3
  assumed and W/L = 20. On SKY130, u0 = 0.0280 m^2/Vs (the model card for this size) and toxe 4.148 nm give
  uCox = 233 uA/V^2, Ispec = 8.1 uA, IC = 1.23 and gm/Id = 17.3, a ratio of 1.11 to the model. On SG13G2,
  PSP's low-field uo = 0.0456 m^2/Vs and toxo 2.24 nm give 703 uA/V^2, Ispec = 24 uA, IC = 0.41 and
  gm/Id = 22.7, a ratio of 0.93.
- **VDSAT**, the tail criterion, is 2 Ut sqrt(IC) for four SKY130 mirror units (W/L 8, Ispec 3.2 uA) at
  20 uA. With IC = 6.2 it is 0.128 V, against BSIM4's `vdsat` of 0.136 V at tt (ratio 1.06). The same
  formula with SG13G2's low-field mobility gives 0.074 V against PSP's `vdss` of 0.154 V. That kit's VDSAT
  figures carry a doubt of about 2, and the 0.2 V criterion and the GC window rest on the model's `vdss`.
- **Output resistance** is (gm + gmb) ro_cascode ro_mirror from the schematic's device probes at tt
  (scratch). SKY130 gives 186 uS x 693 kohm x 434 kohm = 55.9 Mohm (bench 57.1). SG13G2 at the first sizes
  gave 181 uS x 121 kohm x 157 kohm = 3.4 Mohm (bench 3.65 at those sizes). SG13G2's `sg13_lv_nmos` has an
  intrinsic gain gm/gds of about 20 at L = 0.5 um and 21 at L = 1 um near its saturation edge, against 108
  and 53 on SKY130.
- **Ratio error** from the X nodes is (X1 - X0) gds / Id of the mirror device. SKY130 gives
  1.49 mV x 0.23 /V = 0.034 % (bench 0.0345 %). SG13G2 at the first sizes gave 11.3 mV x 0.64 /V = 0.72 %
  (bench 0.728 % at those sizes). There the reference cascode ran at a VDS of 0.12 to 0.20 V, near its edge,
  so its VGS, and X0, differed from the output cascodes'.

The SG13G2 hand checks of output resistance and ratio were made at the first sizes and were not repeated at
the present ones.

## What this said about SG13G2

All three rows failed on SG13G2 at the first sizes and passed on SKY130. The cells were changed at the cause.

- **Pair offset.** The pair needed about 1.35 to 1.55 times its gate area. It now has 6 fingers a side of
  L 0.7 um (2.1 times the area), and mean + 3 sigma is 5.6 mV against 6.8 mV.
- **Mirror ratio.** The reference cascode sat at its saturation edge with a fixed GC. Longer, wider devices
  and a GC that tracks the mirror's gate (as the OTA's bias will) bring the error to 0.14 to 0.36 %.
- **Output resistance.** `sg13_lv_nmos` has little intrinsic gain at L 0.5 to 1 um. With L 4 and 2 um the
  sink reaches 5.5 to 10.3 Mohm, over the 2.67 Mohm row. A 60 dB folded cascode on SG13G2 would still need
  more (review finding O2), and the model does not ask for it.

## Not done here

- Mirror mismatch is not a row. `signoff sim ... mirror_ratio --corner tt --samples 40` prints, for
  information, an `err1_pct` sigma of 3.70 % on SKY130 and 3.33 % on SG13G2, and an `err2_pct` sigma of
  2.75 % and 2.88 %. The loads' random share of the offset budget would allow 3 sigma of 0.45 B (gm/Id) =
  10.9 % (SKY130) and 7.3 % (SG13G2) for the nfet sinks, and both mirrors are over it at this size. A row with
  statistic "3sigma" on the signed `err1_pct` is the next step, when the OTA's sink sizes are chosen.
- The bias values behind the common mode and the cascode gate at the kit's device edges (VDSAT margins, the
  fixed-GC window) come from scratch runs of the schematic with the kit's device probes, which signoff does
  not repeat. The tail node and the mirror's nodes are printed by the signoff runs at all four corners.
- No xschem schematics for the two benches (`bench:xschem`).

`signoff run signoff/primitives-<kit>.toml --only spec` takes 10.1 s wall and 48.3 s core on SKY130 and
9.8 s wall and 48.6 s core on SG13G2 (GNU time, one run at a time, signoff running its ngspice jobs side by
side). It extracts the cells and runs every bench, 160 pair runs and 4 runs each of the other four benches.
doc/budget.md has the whole runs.
