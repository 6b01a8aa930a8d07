# Matching: the input pair and the cascoded mirror, SKY130 and SG13G2

What was built, what was run, and what the figures are. Every figure names the run that made it; runs
outside signoff are marked "scratch" and are not in the repository.

## Benches

Plain ngspice decks (no xschem schematic yet); signoff supplies models, corners, seeds and the extracted cells.

| bench | deck | what it does | prints |
|---|---|---|---|
| `diffpair_offset` | `benches/<kit>/diffpair_offset.sp` | `diffpair_in` with DA and DB held at vdd - 0.3 V by sources that carry the drain currents, an ideal 20 uA tail from S to ground, body at 0 V, gates at VCM +- vid/2; a B-source servo sets vid = -K (I(DA) - I(DB)), K = 1e7 V/A (loop gain about 2000), its swing held to +-0.1 V | `offset_mv` = V(GA) - V(GB) at balance, signed; `imbalance_ppm`, `tail_v`, `pair_vds_v` |
| `mirror_ratio` | `benches/<kit>/mirror_ratio.sp` | `mirror_n112` with 10 uA from an ideal source into D0, G tied to D0 through a 0 V ammeter, GC from a fixed source (SKY130) or V(G) + 0.2 V (SG13G2), D1 and D2 at vdd/2; a DC sweep of a 0 V source in series with D1 gives three points, vdd/2 and +-50 mV | `err1_pct`, `err2_pct` (signed), `ratio_err_pct` (the larger magnitude), `rout_mohm`, the node voltages G, X0..X2 and the reference cascode's VDS |

The servo needed its limit: without it, 9 of 40 SG13G2 samples converged to gates at about +-15 V, where
gate tunnelling current into the drains stood in for the balance (offsets of +-30 V). With the tanh limit
every sample of both kits balances; the servo leaves at most 82 ppm of one side's current, which is about
4 uV of offset.

### Bias, and why

- **Tail 20 uA**, the OTA's planned pair current (10 uA a side).
- **Drains at vdd - 0.3 V**: the folded cascode's folding nodes sit one pfet current source's VDSAT and some
  margin under the supply. The pair's VDS is then 0.47 V or more at every corner (`pair_vds_v`), far above its
  VDSAT; the offset hardly depends on the value, as both drains sit at the same level.
- **VCM, fixed: SKY130 1.0 V, SG13G2 0.65 V**, not vdd/2. The criterion is the tail node: a real tail nfet,
  four mirror units (W/L 8) at 20 uA, needs its VDSAT, 0.11 to 0.15 V in the kit models (BSIM4 `vdsat`, PSP
  `vdss`, tt and ss_cold, scratch), so the node must stay at 0.2 V or more. At vdd/2 it does not:

  | kit | VCM | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|---|
  | sky130 | vdd/2 (0.9, 0.81, 0.81, 0.99 V) | 0.203 | 0.140 | 0.075 | 0.258 |
  | sky130 | 1.0 V (chosen) | 0.286 | 0.298 | 0.232 | 0.265 |
  | sg13g2 | vdd/2 (0.6, 0.54, 0.54, 0.66 V) | 0.280 | 0.215 | 0.141 | 0.339 |
  | sg13g2 | 0.65 V (chosen) | 0.323 | 0.309 | 0.237 | 0.331 |

  Tail node voltage in V, extracted pair; tt, ss_hot and ff_cold from `signoff sim ... diffpair_offset`
  (`tail_v`), ss_cold (ss, -10 % supply, -40 C, the modulator's locked corner, which the primitives
  configurations do not have) from a scratch ngspice run of the same netlist with signoff's header.
  This is review finding L4 seen on the pair alone: at vdd/2 the pair leaves a tail no room at cold.
  An input common mode above mid-rail is the OTA's own (its top-plate switches set it), but those switches
  then need the transmission gate (`lsl:tgate`).
- **Mirror reference 10 uA**, one unit; D2 (two units) carries 20 uA.
- **D1 and D2 at vdd/2**: the OTA's output common mode, where its CMFB holds the outputs for symmetric swing.
- **GC: SKY130 fixed 1.1 V; SG13G2 V(G) + 0.2 V.** With G tied to D0 the reference diode's VGS must hold
  both the mirror device's and the reference cascode's VDSAT. On SKY130 the window is wide: margins VDS -
  VDSAT of the worst device from the schematic with the kit's device probes (scratch), 0.181, 0.161, 0.158
  and 0.194 V at tt, ss_hot, ss_cold and ff_cold, all on a mirror device, with GC at 1.1 V.
  On SG13G2, with the first sizes (mirror L 1 um, cascode L 0.5 um), every device kept VDS over the model's
  VDSS at all four corners only for a fixed GC from about 0.59 to 0.61 V (margins 0.005 to 0.016 V at 0.60 V,
  scratch), and the reference cascode at its edge put 0.6 to 0.9 % into the ratio. With the longer devices
  the cell now has (L 4 and 2 um, W 4 um), a GC that tracks the mirror's gate by 0.2 V keeps the mirror drains
  at 0.21 to 0.22 V and the reference cascode's VDS at 0.15 to 0.18 V at tt, ss_hot and ff_cold (`vx*_v`,
  `vds_c0_v`); the OTA's own cascode bias will be made the same way, from a replica of the sink.

## Bounds, and why

### The OTA's offset budget

In the first integrator the OTA's offset moves the summing node, so each cycle transfers
Cs (u - v VREF + Vos): with a1 = b1 the offset appears at the modulator's input one to one.

- **Input range.** 1 % of VREF added to the peak-SNDR input (-4 dBFS, 0.631 VREF, SKY130; -3 dBFS, 0.708 VREF,
  SG13G2; doc/study.md) raises its peak by 20 log10(0.641/0.631) = 0.14 dB and 0.12 dB: under a quarter of
  the study's 0.5 dB amplitude step, so the peak-SNDR input stays where the study put it.
- **Swing.** The study's first integrator swings about as far as its input (x1 0.626 VREF at a 0.631 VREF
  input, SKY130), so 1 % of VREF adds about 0.01 VREF to the swing; the swing row allows 0.7 VREF against the
  study's 0.626 and 0.649, margins of 0.074 and 0.051 VREF. 1 % takes a fifth of SG13G2's margin; more would
  leave too little for gain and coefficient errors.

So the whole OTA's offset, 3 sigma, gets **B = 1 % of VREF at the lowest supply** (VREF is the supply, and
the -10 % corners make an offset in mV the largest share of full scale): B = 16.2 mV on SKY130 (1.62 V) and
10.8 mV on SG13G2 (1.08 V). It is shared out as:

- a tenth to systematic errors, added linearly: half to the nfet mirror (0.05 B), half to the pfet mirror;
- nine tenths to random mismatch, added in quadrature, equal shares for the input pair and the loads.

### `pair_offset` (both kits)

Bound 0.9 B / sqrt(2) = 0.636 B: **+-10.3 mV on SKY130 (10.31), +-6.8 mV on SG13G2 (6.87, rounded down).**
The row takes 40 mismatch samples at each of tt, ss_hot and ff_cold, statistic "3sigma": signoff judges
mean - 3 sigma against the min and mean + 3 sigma against the max, so a negative offset cannot pass by its sign.

No systematic row (offset at the corners without mismatch) was added. The extraction is "c": it carries no
wire resistance, and every finger of both sides is the same device with the same ad, as, pd and ps, so the
offset without mismatch is zero by construction (|offset| under 4e-10 mV at all three corners on both kits,
`signoff sim ... diffpair_offset`). Such a row could not see a layout asymmetry.

### `mirror_ratio_err` (both kits)

In the folded cascode the output sinks are unit branches of this mirror and carry the pair's side current.
A sink that takes e I more than the other side must be cancelled by the pair, which needs an input offset of
e I / gm = e / (gm/Id). The bench measures each branch against the reference; two branches that err in
opposite senses differ by up to twice the larger error, so the systematic offset is at most
2 e / (gm/Id). Held to the nfet mirror's 0.05 B with gm/Id = 15 V^-1 (a floor under the pair's 17.0 to 26.5
in the kit models over all four corners, scratch, and the hand values below):

e <= 0.05 B (gm/Id) / 2 = 0.025 x 16.2 mV x 15 V^-1 = **0.6 % on SKY130**, 0.025 x 10.8 mV x 15 V^-1 = **0.4 %
on SG13G2**.

Where the error is the same in every branch (the bench shows err1 = err2 to 0.007 % on both kits), it only
scales the OTA's currents and the CMFB absorbs it; the bound is then conservative. It is written on the
figure the brief defines, the error against the reference, because a branch-to-branch figure alone would miss
an error that the OTA's two sides do not share.

### `mirror_rout` (both kits)

The OTA's gain comes from the model (architecture section 5, "G from the model"): `make study` runs the
realised loop with the integrators' leak set to 1 - 1/A for A = 100, 200, 500 and 1000 and takes the
smallest A whose peak SNDR meets the 78 dB stretch row and whose DR is 10 dB over the 72 dB row: G = 200
(46 dB) on both kits (doc/study.md, `[ota] gain_min` in design/<kit>/coefficients.toml). With the pair's gm
at its 10 uA a side, gm >= 15 V^-1 x 10 uA = 150 uS, the folded cascode's output resistance must reach
A / gm = 200 / 150 uS = 1.33 Mohm. It is the nfet cascode sink in parallel with the pfet cascode side; with
the nfet sink at twice that the pfet side may be as low too and the parallel still reaches 1.33 Mohm.
Bound: **at least 2.67 Mohm**, both kits, at the unit current of 10 uA that the OTA's sinks carry.

A first draft of this row took the study's assumed integrator leak (0.999, 60 dB: a placeholder in
design/<kit>/integrators.toml until the integrators are measured) as the requirement and asked for
13.4 Mohm; no configuration carried that bound. The model shows the loop does not need it (A = 1000 gains
less than 3 dB of DR over A = 200), so the row holds the model's G.

## Measured

`signoff run signoff/primitives-<kit>.toml --only spec -v` (extracted cells, Magic "c"):

| kit | row | bound | tt | ss_hot | ss_cold | ff_cold | verdict |
|---|---|---|---|---|---|---|---|
| sky130 | pair_offset (mean -+ 3 sigma, mV) | +-10.3 | -8.20 / +8.34 | -8.22 / +8.36 | not run | -8.19 / +8.33 | pass |
| sky130 | mirror_ratio_err (%) | <= 0.6 | 0.0345 | 0.0210 | 0.0068 | 0.0445 | pass |
| sky130 | mirror_rout (Mohm) | >= 2.67 | 57.1 | 44.9 | 49.6 | 64.0 | pass |
| sg13g2 | pair_offset (mean -+ 3 sigma, mV) | +-6.8 | -4.99 / +5.62 | -4.98 / +5.62 | not run | -5.00 / +5.61 | pass |
| sg13g2 | mirror_ratio_err (%) | <= 0.4 | 0.306 | 0.311 | 0.140 | 0.361 | pass |
| sg13g2 | mirror_rout (Mohm) | >= 2.67 | 8.83 | 5.46 | 8.64 | 10.30 | pass |

ss_cold joined the primitives configurations after the first runs of these rows (for the switch,
doc/primitives.md); the offset row keeps its three corners and says why in its reason.

SG13G2 with the cell's present sizes (pair 6 fingers a side of W 2.5 um, L 0.7 um; mirror L 4 um, cascode
L 2 um, both W 4 um) and the tracking GC. With the first sizes (pair 4 fingers of L 0.5 um; mirror L 1 um,
cascode L 0.5 um, W 2 um; GC fixed at 0.60 V) the same run gave pair -8.11 / +8.54 mV, ratio 0.59 to 0.91 %
and output resistance 2.77 to 4.13 Mohm: the pair over its share, the ratio over its bound.

The 40-sample statistics of `offset_mv` (same seeds at each corner):

| kit | corner | mean (mV) | sigma (mV) |
|---|---|---|---|
| sky130 | tt / ss_hot / ff_cold | 0.070 / 0.069 / 0.073 | 2.758 / 2.764 / 2.754 |
| sg13g2, first sizes | tt / ss_hot / ff_cold | 0.215 / 0.212 / 0.218 | 2.774 / 2.769 / 2.780 |
| sg13g2, present sizes | tt / ss_hot / ff_cold | 0.31 / 0.32 / 0.31 | 1.77 / 1.77 / 1.77 |

A longer run at tt, `signoff sim signoff/primitives-<kit>.toml diffpair_offset --corner tt --samples 300`:
SKY130 mean 0.061 mV, sigma 2.574 mV; SG13G2 (first sizes) mean 0.162 mV, sigma 2.591 mV. The means are
within 1.1 standard errors of zero. The present SG13G2 sigma is read from the run's mean + 3 sigma
(`build/signoff/primitives-sg13g2/spec/values.csv`).

## Pelgrom hand comparison

One side of the pair is 4 fingers of W = 2.5 um, L = 0.5 um; the extracted netlist has one device per finger,
each with its own draw.

**SKY130.** `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice`,
`sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03` (V um, one device's sigma; the file's note gives two devices'
mismatch as this constant times sqrt(2/area)). `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`,
subcircuit `sky130_fd_pr__nfet_01v8`: `swx_vth` adds `sw_mm_vth0 ... AGAUSS(0,1.0,1)/sqrt(l*w*mult)` when
`MC_MM_SWITCH = 1` (section `tt_mm` of `sky130.lib.spice`, which signoff loads for samples), and `delvto`
multiplies it by (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) = 1.120 x 1.063 x 1.044
= 1.243. The model has no mobility mismatch (its `mulu0` lines are comments).

- one finger: 3.356 mV / sqrt(1.25) x 1.243 = 3.730 mV
- one side, 4 fingers: 3.730 / sqrt(4) = **1.865 mV**
- the pair's offset, two sides: sqrt(2) x 1.865 = **2.638 mV**

**SG13G2.** `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib`,
`sg13g2_lv_nmos_delvto_mm = 0.0039` (V um), `factuo_mm = 0.005`, `dw_mm = 4e-9`, `dl_mm = 2e-9`;
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib`, subcircuit `sg13_lv_nmos`:
`delvto = agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)` (section `mos_tt_mismatch` of
`cornerMOSlv.lib`), the file's note: one-sigma values.

- one finger: 3.9 mV / sqrt(1.25) = 3.488 mV
- one side: 3.488 / 2 = **1.744 mV**
- the pair's offset from threshold alone: sqrt(2) x 1.744 = **2.467 mV**; the mobility term adds
  sqrt(2) x 0.5 % / sqrt(1.25) / 2 = 0.32 % of current, 0.32 % / (gm/Id 21) = 0.15 mV, in quadrature 2.471 mV.
  The width and length draws (4 nm and 2 nm a finger, not scaled by area) are left out of the hand figure.

| kit | hand sigma (mV) | 40 samples, tt (mV) | ratio | 300 samples, tt (mV) | ratio |
|---|---|---|---|---|---|
| sky130 | 2.638 | 2.758 | 1.05 | 2.574 | 0.98 |
| sg13g2, first sizes | 2.471 | 2.774 | 1.12 | 2.591 | 1.05 |
| sg13g2, present sizes | 1.705 | 1.77 | 1.04 | — | — |

Present SG13G2 pair: one finger 2.5 x 0.7 um, 3.9 mV / sqrt(1.75) = 2.948 mV; one side of 6 fingers
2.948 / sqrt(6) = 1.204 mV; the pair sqrt(2) x 1.204 = 1.702 mV, with the mobility term 1.705 mV.

A sigma from 40 samples carries about 11 % of its own error (1 / sqrt(2 x 39)); both ratios sit inside that,
and a factor of 2 (one draw per side instead of per finger, or per-device and pair sigmas confused) would
show. That factor is real on one path: `signoff sim ... --schematic --samples 40` on SKY130 gives sigma
6.39 mV, because the schematic's `m=4` on one subcircuit call draws one sample for all four fingers (the kit's
subcircuit scales by its own `mult`, which `m` does not set). SG13G2's model divides by `m` and its schematic
gives 2.38 mV. The row is judged on the extracted netlist, one device per finger.

## Other figures checked by hand

Figures quoted above that signoff does not re-simulate, each compared once with a hand figure:

- **The pair's gm/Id** (scratch, 10 uA a side, at the chosen VCM; tt 19.2 SKY130, 21.2 SG13G2). EKV:
  gm/Id = 2 / (n Ut (1 + sqrt(1 + 4 IC))), IC = I / (2 n uCox Ut^2 W/L), n = 1.3 assumed, W/L = 20. SKY130:
  u0 = 0.0280 m^2/Vs (the model card for this size) and toxe 4.148 nm give uCox = 233 uA/V^2, Ispec = 8.1 uA,
  IC = 1.23, gm/Id = 17.3 (model 19.2, ratio 1.11). SG13G2: PSP's low-field uo = 0.0456 m^2/Vs and toxo
  2.24 nm give 703 uA/V^2, Ispec = 24 uA, IC = 0.41, gm/Id = 22.7 (model 21.2, ratio 0.93).
- **VDSAT** (the tail criterion): 2 Ut sqrt(IC) for four SKY130 mirror units (W/L 8, Ispec 3.2 uA) at 20 uA,
  IC = 6.2: 0.128 V, against BSIM4's `vdsat` of 0.136 V at tt (ratio 1.06). The same formula with SG13G2's
  low-field mobility gives 0.074 V against PSP's `vdss` of 0.154 V: that kit's VDSAT figures carry a doubt of
  about 2, and the 0.2 V criterion and the GC window rest on the model's `vdss`.
- **Output resistance**, (gm + gmb) ro_cascode ro_mirror from the schematic's device probes at tt (scratch):
  SKY130 186 uS x 693 kohm x 434 kohm = 55.9 Mohm (bench 57.1); SG13G2 181 uS x 121 kohm x 157 kohm =
  3.4 Mohm (bench 3.65). SG13G2's `sg13_lv_nmos` has an intrinsic gain gm/gds of about 20 at L = 0.5 um and
  21 at L = 1 um near its saturation edge, against 108 and 53 on SKY130.
- **Ratio error** from the X nodes: (X1 - X0) gds / Id of the mirror device. SKY130 1.49 mV x 0.23 /V =
  0.034 % (bench 0.0345 %); SG13G2 11.3 mV x 0.64 /V = 0.72 % (bench 0.728 %). On SG13G2 the reference
  cascode runs at VDS 0.12 to 0.20 V (`vds_c0_v`), near its edge, so its VGS, and X0, differ from the output
  cascodes'.

## What this said about SG13G2

All three rows failed on SG13G2 at the first sizes and passed on SKY130; the cells were changed at the cause:

- **Pair offset**: the pair needed about 1.35 to 1.55 times its gate area; it now has 6 fingers a side of
  L 0.7 um (2.1 times the area), mean + 3 sigma 5.6 mV against 6.8 mV.
- **Mirror ratio**: the reference cascode sat at its saturation edge with a fixed GC; longer, wider devices
  and a GC that tracks the mirror's gate (as the OTA's bias will) bring it to 0.31 to 0.36 %.
- **Output resistance**: `sg13_lv_nmos` has an intrinsic gain gm/gds of about 20 at L 0.5 to 1 um (SKY130:
  108 and 53); with L 4 and 2 um the sink reaches 5.5 to 10.3 Mohm, over the 2.67 Mohm the model's G needs.
  A 60 dB folded cascode on SG13G2 would still need more (review finding O2); the model does not ask for it.
  The hand checks of output resistance and ratio below the 'Other figures' heading were made at the first
  sizes and were not repeated at these.

## Not done here

- Mirror mismatch is not a row. Printed for information, `signoff sim ... mirror_ratio --corner tt
  --samples 40`: `err1_pct` sigma 3.70 % (SKY130) and 3.33 % (SG13G2), `err2_pct` 2.75 % and 2.88 %. The loads'
  random share of the offset budget would allow 3 sigma of 0.45 B (gm/Id) = 10.9 % (SKY130) and 7.3 % (SG13G2)
  for the nfet sinks; both mirrors are over it at this size. A row with statistic "3sigma" on the signed
  `err1_pct` is the next step when the OTA's sink sizes are chosen.
- ss_cold is not a corner of the primitives configurations; the tail and GC checks there are scratch runs.
- No xschem schematics for the two benches (`bench:xschem`).
- Run times of `signoff run signoff/primitives-<kit>.toml --only spec` (extraction, 3 capratio runs, 120 pair
  runs, 3 mirror runs; GNU time, one run at a time, signoff running its ngspice jobs side by side): SKY130
  5.2 s wall, 27.7 s core; SG13G2 5.3 s wall, 28.7 s core (first sizes). doc/budget.md has the whole runs.
