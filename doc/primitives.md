# Primitives report: capacitor array, guard ring, pair, mirrors, switch and gates, SKY130 and SG13G2

This guide tells you what each primitive's test cell holds, how the library draws it on both kits, which
rows sign it off and what the extracted cells give. Every figure names the run that made it. The pair and
the mirror have a guide of their own, doc/matching.md.

## Cells

| cell | what it is | drawn by |
|---|---|---|
| `capcc_int1` | the first integrator's differential MIM array with the study's unit counts (`design/<kit>/coefficients.toml`), SKY130 CSP 5, CIP 24, CSN 5, CIN 24 units on a 6 x 10 inner grid and SG13G2 CSP 6, CIP 29, CSN 6, CIN 29 on 6 x 12, with 2 spare units each and one complete ring of dummy units (36 and 40) with plates tied to VSS, inside a p-tap guard ring | `lsl::capcc`, `lsl::guardring` |
| `capcc_int2` | the second integrator's differential MIM array, Cs2 (CSP, CSN), Cd2 (CDP, CDN) and Ci2 (CIP, CIN) a side: SKY130 12, 5 and 24 units and SG13G2 12, 5 and 23, on a 6 x 14 inner grid with 2 and 4 spare units and a ring of 44 dummy units, inside a p-tap guard ring | `lsl::capcc`, `lsl::guardring` |
| `guardring_nfet` | one nfet (W 2 um, L 0.5 um, `sky130_fd_pr__nfet_01v8` or `sg13_lv_nmos`) from Magic's generator inside a p-tap ring that is its body contact | `lsl::device`, `lsl::guardring` |
| `diffpair_in` | the OTA's input-pair size class, an nfet pair in ABBA order with 4 fingers a side of W 2.5 um, L 0.5 um on SKY130 (6 fingers of L 0.7 um on SG13G2, for the offset row), a dummy finger with every terminal on VSS at each row end, inside a p-tap ring | `lsl::diffpair` (on `lsl::fetrows`), `lsl::guardring` |
| `mirror_n112` | a 1:1:2 cascoded nfet mirror with a mirror row of W 2 um, L 1 um and a cascode row of W 2 um, L 0.5 um on SKY130 (W 4 um, L 4 and 2 um on SG13G2, for the output resistance row), 2 fingers per unit of ratio (reference 2, outputs 2 and 4) in common-centroid order in x, the cascode row in the same order above, and dummies at both ends of both rows | `lsl::mirror` (on `lsl::fetrows`), `lsl::guardring` |
| `mirror_p112` | the same mirror in pfets (`sky130_fd_pr__pfet_01v8`, `sg13_lv_pmos`) with sources, body and dummies on VDD, inside an n-tap ring in n-well | `lsl::mirror`, `lsl::guardring` (type n) |
| `tgate_sw` | the integrators' switch, an nfet row in a p-tap ring and a pfet row in an n-tap ring in n-well, fingers in parallel between A and B with gates on CLK and CLKB. SKY130 uses one low-threshold finger of each kind (`nfet_01v8_lvt` W 0.42 um, `pfet_01v8_lvt` W 0.84 um, L 0.35 um), narrow so that its resistance stays above the top-plate switch's (doc/ota.md), SG13G2 2 fingers of W 3 and 6 um at L 0.13 um | `lsl::tgate` (on `lsl::fetrows`), `lsl::guardring` |
| `switch_top` | the integrators' top-plate switch, one nfet row in a p-tap ring with a dummy finger at each end, between A and B with its gate on CLK: at the OTA's 0.2 V input common mode an nfet alone conducts. SKY130 `nfet_01v8` (standard threshold, which leaks less while the summing node dips below ground, doc/ota.md) W 0.42 um, L 0.15 um, SG13G2 `sg13_lv_nmos` W 0.3 um, L 0.13 um, one finger | `lsl::fetrows`, `lsl::wrap_in_ring` |
| `gate_inv`, `gate_nand2`, `gate_nor2` | static CMOS logic for the clock generator, SR latch and DAC drivers, nfets in a p-tap ring under pfets in an n-tap ring, with inputs A (and B) and output Y. The nfet and pfet widths are 1 and 2 um for the inverter, 2 and 2 um for the NAND2 and 1 and 4 um for the NOR2, all at minimum length | `lsl::gate` (on `lsl::cmos_blocks`) |

Each array has its own unit, chosen below. The first array's unit is 5 x 5 um on both kits: a
`sky130_fd_pr__cap_mim_m3_1` unit is 53.8 fF by hand, and a `cap_cmim` unit 41.3 fF by hand with the
generator's densities. The second array's unit is 4 x 6 um (51.8 fF) on SKY130 and 5 x 5 um on SG13G2.
The schematics are hand-written in `design/<kit>/*.spice`. The sizes are in `design/<kit>/sizes.tcl`, which
`tests/test_sizes.py` holds equal to the study's counts.

The build reads `design/<kit>/sizes.tcl` through `lsl::read_sizes` (`layout/prim/size_check.tcl`) before it
draws any cell, and the xschem netlister reads it through the same check. A size that the kit's generator
would not draw as given stops both with a message that names the file and the key, such as
`design/sky130/sizes.tcl: capcc_int1 w 'abc' is not a decimal number`. Every length must be a decimal number
above zero inside its device's range, and every count (fingers, unit counts, rows, columns, ratio steps) a
whole number above zero. The ranges are the generators' own, kept in `kits/<kit>.tcl`:

| device | SKY130 width (um) | SKY130 length (um) | SG13G2 width (um) | SG13G2 length (um) |
|---|---|---|---|---|
| nfet, pfet, SKY130's nfet_lvt | 0.42 to 29 | 0.15 to 29 | 0.15 to 29 | 0.13 to 29 |
| SKY130's pfet_lvt | 0.42 to 29 | 0.35 to 29 | | |
| MIM plate | 2 to 30 | 2 to 30 | 2 to 30 | 2 to 30 |

The check also refuses a finger whose width and length are both above 28 um, because the generator's own
check never returns on such a device.

Side by side (`make pictures`, doc/pictures.py), SKY130 on the left and SG13G2 on the right:

| cell | SKY130 | SG13G2 |
|---|---|---|
| capcc_int1 | ![](img/capcc_int1-sky130.png) | ![](img/capcc_int1-sg13g2.png) |
| capcc_int2 | ![](img/capcc_int2-sky130.png) | ![](img/capcc_int2-sg13g2.png) |
| guardring_nfet | ![](img/guardring_nfet-sky130.png) | ![](img/guardring_nfet-sg13g2.png) |
| diffpair_in | ![](img/diffpair_in-sky130.png) | ![](img/diffpair_in-sg13g2.png) |
| mirror_n112 | ![](img/mirror_n112-sky130.png) | ![](img/mirror_n112-sg13g2.png) |
| mirror_p112 | ![](img/mirror_p112-sky130.png) | ![](img/mirror_p112-sg13g2.png) |
| tgate_sw | ![](img/tgate_sw-sky130.png) | ![](img/tgate_sw-sg13g2.png) |
| gate_nand2 | ![](img/gate_nand2-sky130.png) | ![](img/gate_nand2-sg13g2.png) |

### How `lsl::capcc` keeps the groups matched and the summing node small

While an integrator integrates, the top plates of every group of a side are joined at the OTA's input, the
summing node. Whatever else that node sees lowers the feedback factor β = Ci / (everything on the node), and
the OTA must make up for it with gain and bandwidth. The array is drawn so that its share of the node stays
small. Its rows `capcc_beta_int1` and `capcc_beta_int2` below measure that share.

**Placement.** The inner grid is split into pairs of cells that are images of each other through its
centre. In each row one side (P) takes one half and the other side (N) the other half, and the halves turn
about from one pair of rows to the next. A pair of cells then always lies on one side, so each side's groups
are dealt on its own halves. Odd groups share the innermost pairs (with a spare cell when a side has only
one), spare cells go to the outermost pairs, and the remaining pairs are dealt, innermost first, to the
group furthest behind its share. Every group's centroid stays within half a pitch of the centre
(`lsl::check_common_centroid`), and each row holds a single boundary between P and N. The halves turn about
correctly only for 2, 6, 10, ... inner rows, and `lsl::capcc` refuses other counts.

A group of one unit cannot meet that rule: a grid of even rows and columns has no centre cell, and the
nearest a single unit comes is half a pitch off on each axis. `lsl::capcc` refuses such a group unless you
pass `lone 1`, which lets a group of one unit sit on a cell next to the centre and holds every larger group
to the rule. The CMFB's array (`layout/blocks/README.md`) is the one that does, with a unit a group.

**Routing.** Rows are mirrored in pairs, so two rows share each top-plate channel and each bottom-plate
channel. Every unit, dummy or not, has the same two stubs across the whole width of its two channels, and
only the via onto its group's track moves. Because the two rows that share a top-plate channel also share
their P and N halves, a group's top-plate track runs only over its own side's half. It runs to the group's
spine in a column at the array's middle, so no P track runs past an N unit. In that channel the tracks lie
in the order dummy, P groups, N groups, dummy. A dummy track at each edge and the shield space between the
sides (`cap shield_space`, 0.3 um on SKY130 and 1.0 um on SG13G2) keep the coupling small. No
bottom-plate metal enters a top-plate channel. Top-plate tracks run below the bottom plates' metal (metal 2
on SKY130 and Metal4 on SG13G2), sized to the via that lands on them. Their spines run one metal lower. On
SG13G2 the top stub is TopMetal1 only as far as it must be, and a TopVia1 about 1.5 um past the plate drops
it to a 0.3 um Metal5 runner that crosses the channel. The two rows' top stubs are spread to the edges of
their plates' contacts, so that a P stub and an N stub never run side by side. Bottom plates are switched
and stay on the lower metals. Their tracks join on spines left of the array.

**Unit choice.** Each array's unit is the largest that any of four needs asks for.

| need | first array | second array |
|---|---|---|
| kT/C | Cs1 at least 74 fF on SKY130 and 167 fF on SG13G2 (the study's in-band kT/C at most -88 dBFS at 85 C and VREF - 10 %), at 5 and 6 units a unit of 15 and 28 fF | none, its noise is shaped by the first integrator |
| matching | with SKY130's mismatch model (2.8 % um over the square root of the area), 3 sigma of Cs1/Ci1 within the study's 2 % coefficient budget needs 4.3 um^2; SG13G2's model carries no mismatch | the same for Cd2/Ci2, 5 against 24 units: 4.3 um^2 |
| the kit's minimum MIM | 2 x 2 um, about 9.5 fF on SKY130 and 7.5 fF on SG13G2 | the same |
| the summing node's budget | β at least 0.95 of its ideal at every corner: 5 x 5 um gives 0.960 on both kits at ff_cold, the worst corner (no smaller unit was tried for this array) | the same row: at ff_cold SKY130's 4 x 4 um unit gave 0.947 and 4 x 5 um 0.956, SG13G2's 4 x 4 um 0.943, 4 x 5 um 0.952 and 5 x 5 um 0.958 |
| chosen | 5 x 5 um on both kits | 4 x 6 um on SKY130 and 5 x 5 um on SG13G2 |

The trial figures come from `signoff sim signoff/primitives-<kit>.toml capbeta2 --corner ff_cold` on each
trial size, SKY130's with a shield space of 0.5 um. The budget is the need that binds: a unit that keeps β
is far above the kT/C, matching and minimum-size needs. A unit that is long in y costs no summing-node metal,
since tracks run in x. Two more things set the second array's unit. On SG13G2, 5 x 5 um keeps 0.8 % over the
row at ff_cold where 4 x 5 um keeps 0.2 %, for 1 700 um^2 more. On SKY130, 4 x 5 um met the row, but the
study then chose other unit counts (2/9 for Cs1/Ci1 and 16/7/31 for Cs2/Cd2/Ci2, pending row
`study:count-stability`), and 5 x 5 um took both arrays to 24 856 um^2, over the plan's 24 000. A 4 x 6 um
unit keeps the study's counts, and with a shield space of 0.3 um both arrays fit.

The unit counts are the study's: the fewest units that realise every coefficient within 2 % and the
in-band NTF within 0.1 dB, with Cs1 at least the kT/C count (doc/study.md). The unit sets only the
capacitance each count stands for.

### How `lsl::fetrows` keeps fingers matched

`lsl::diffpair` and `lsl::mirror` are thin. They choose each finger's nets and hand rows to `lsl::fetrows`.
A row is one-finger devices from the kit's generator at one pitch, with a dummy finger (every terminal on
the tie net, VSS) at each end. Every finger, dummy or not, has the same three stubs on metal 1. Source and
drain go straight down across the row's lower channel and the gate goes up across its upper channel. The
only thing that moves between fingers is the via onto the net's metal-2 track. Each channel has a tie track
at both edges. Nets that meet in more than one channel, the mirror's cascode nodes X0..X2 and the tie net,
are joined by metal-3 spines left of the rows. The mirror's finger order comes from the same mirror-pair
dealing as `lsl::capcc` (one row), so every branch's centroid is the row's centre. The pair's ABBA order is
common-centroid by construction. ABAB is offered, and is not.

### One library, two kits

The procs in `layout/` hold no branch on a kit's name. Every difference is a fact in `kits/<kit>.tcl`.
Four differences could not be written as facts of the first shape, so the shape of both kit files changed.

- **Tap metal.** SKY130's tap contact lands on local interconnect, then `mcon` to metal 1. SG13G2's lands on
  Metal1 directly. `tap_metal {conductor ... first_metal ...}` names both, and `lsl::guardring` draws every
  metal from the conductor up to the first metal with the kit's via between neighbours (none on SG13G2).
  `tap_rules conductor_width` replaced the former `li_width`.
- **Minimum area.** A lone via stack (the dummy tie to the ring) failed SG13G2's Metal2-4 area rule. Each
  metal now carries `area`, and `lsl::via` grows a lone via's pads to it. Wires keep minimum-width pads, and
  a via stack that lands on wires at both ends grows only its inner pads (`lsl::via_stack ... 1`).
- **A via that holds its lower metal.** Magic's SG13G2 `via5` (TopVia1) is drawn 0.62 um square with
  Metal5's enclosure inside it, so Metal5 needs no more around it while TopMetal1 needs 0.32 um.
  `via_lower_enclosure` names such vias (SG13G2 only, in its `optional_keys`), and `lsl::via_enclosure`
  reads it.
- **Generated pads.** SG13G2's nfet generator draws gate pads under Metal1's minimum area. `lsl::device`
  finds each terminal's pad on first metal and stretches a short one away from the device (`lsl::legal_pad`).
- **Wide metal.** A wire wider than a threshold needs more space beside it: on SG13G2 0.24 um beside
  Metal2 to Metal5 wider than 0.39 um (Mn.e), on SKY130 0.28 to 0.40 um beside metal 1 to 4 wider than
  3 um. `metal_wide` holds these per metal and `lsl::space_beside` gives the space a track needs. The
  first drawing of the array ran its summing tracks on SG13G2's Metal5 at TopMetal1's 1.64 um landing width
  and had 128 Magic DRC errors of this rule. Sign-off on SG13G2 runs only the kit's KLayout deck, whose Mn.e
  flags nothing on such tracks (pending row `drc:sg13g2-wide-metal`).
  `make check-drc KIT=<kit>` now reads Magic's DRC report that the build writes beside every GDS and fails
  on any error.

Two more were Magic set-up, not kit facts. SG13G2's magicrc changes Magic's display units, so the library
reads every bounding box in internal units (`lsl::internal_bbox`). Magic's `cellname list self` follows the
selection, so the library remembers its edit cell itself (`lsl::here`).

## Benches

Every bench is one plain ngspice deck in `benches/` that serves both kits, standing in for an xschem
schematic that is not drawn yet (`bench:xschem`). No deck names a kit. What differs between the kits, the
array's unit counts and the pair's and mirror's bias, is in `design/<kit>/bench.param`, with a short reason
above each value. signoff includes that file in every run, mismatch samples and fault runs too, through the
`[spice] include` of `signoff/primitives-<kit>.toml`. `tests/test_bench_params.py` holds its unit counts equal
to `sizes.tcl` and to the study's `[counts]`, checks that every deck a configuration names exists, and checks
that no deck names a kit.

The file's first line is a comment. ngspice reads an included file as netlist lines, and a bare title line
there is read as a device and stops the run.

## Rows of the project's own and why these bounds

The figures come from `signoff run signoff/primitives-<kit>.toml` at the corners tt, ss_hot, ss_cold and
ff_cold, the locked modulator's extremes, on cells extracted with Magic ("c").

### The capacitor arrays: ratio and P/N rows

Bench `benches/capcc_ratio.sp` holds every top plate of `capcc_int1` at AC ground with a 0 V source that
carries its current, drives one group's bottom plate at a time with 1 V AC at 100 kHz, and reads that
group's capacitance from its top plate's current. `benches/capcc_int2_ratio.sp` does the same for the three
groups a side of `capcc_int2`. The figures are each group's own top-to-bottom plate capacitance only.
Coupling from a top plate to another group's top plate or to VSS carries no current in these benches and is
not in them. The feedback-factor rows below see it. The unit counts come from bench.param.

| kit | row | figure | bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| sky130 | capcc_ratio_err | CI/CS against 24/5, the worse side (%) | <= 0.5 | 0.262 | 0.228 | 0.228 | 0.303 |
| sky130 | capcc_pn_mismatch | P against N, CS and CI, the worse (%) | <= 0.1 | 0.045 | 0.039 | 0.039 | 0.052 |
| sky130 | capcc2_cs_ratio_err | Cs2/Ci2 against 12/24 (%) | <= 0.5 | 0.130 | 0.113 | 0.113 | 0.151 |
| sky130 | capcc2_cd_ratio_err | Cd2/Ci2 against 5/24 (%) | <= 0.5 | 0.272 | 0.236 | 0.236 | 0.314 |
| sky130 | capcc2_pn_mismatch | P against N, all three groups (%) | <= 0.1 | 0.017 | 0.015 | 0.015 | 0.019 |
| sg13g2 | capcc_ratio_err | CI/CS against 29/6 (%) | <= 0.5 | 0.186 | 0.170 | 0.170 | 0.206 |
| sg13g2 | capcc_pn_mismatch | P against N (%) | <= 0.1 | 0.0072 | 0.0065 | 0.0065 | 0.0079 |
| sg13g2 | capcc2_cs_ratio_err | Cs2/Ci2 against 12/23 (%) | <= 0.5 | 0.133 | 0.122 | 0.122 | 0.148 |
| sg13g2 | capcc2_cd_ratio_err | Cd2/Ci2 against 5/23 (%) | <= 0.5 | 0.157 | 0.143 | 0.143 | 0.174 |
| sg13g2 | capcc2_pn_mismatch | P against N, all three groups (%) | <= 0.1 | 0.030 | 0.027 | 0.027 | 0.033 |

The figures are from `signoff run signoff/primitives-<kit>.toml`. SKY130 reads the same at ss_hot and
ss_cold because its MIM model has no temperature term. The redrawn first array reads 0.30 % at ff_cold on
SKY130, against 0.148 % as first drawn. In its pex netlist the wiring between a group's top and bottom
plates is 2.89 fF a unit for CI and 2.76 fF for CS, a 0.2 % difference on a 56 fF unit that makes most of
the error. Which part of the wiring differs between the groups was not traced.

- **Ratio error, 0.5 % on both kits.** The plan keeps every realised coefficient within 2 % of the scaled
  set (section 3, capacitor ratios). Integer unit counts spend most of that budget, and 0.5 % is left for
  what extraction adds. In band the NTF of this loop is about (1 - z^-1)^2 / (k a1 c1), with k the
  quantiser's gain, so a 0.5 % error of a1 or c1 moves it by 20 log10(1.005) = 0.04 dB. That is inside the
  0.1 dB in-band tolerance of the same section.
- **P/N mismatch, 0.1 % on both kits.** A P/N mismatch e turns a common-mode step on the sampled input or
  reference into a differential error of e times that step. For a 50 mV common-mode disturbance, 0.1 % gives
  50 uV. That is about -91 dBFS against SKY130's 1.8 V and -88 dBFS against SG13G2's 1.2 V peak differential
  full scale, 18 dB or more under the -70 dBFS in-band noise and distortion that the sndr_peak row (70 dB)
  allows.
- **Random mismatch** of the MIM units was not simulated. The rows are systematic, from extraction.

### The feedback factor: `capcc_beta_int1` and `capcc_beta_int2`

While an integrator integrates, each side's summing node holds the top plates of every group of that side
(Cs1 and Ci1; Cs2, Cd2 and Ci2), the Ci bottoms are the OTA's outputs, and the other bottoms sit at an AC
ground. The benches `benches/capcc_beta.sp` and `benches/capcc_int2_beta.sp` join the tops of every group of
a side on the extracted cell, drive the outputs differentially (+-0.5 V AC at 100 kHz) and let each summing
node float. The node's voltage over its output's is that side's β with every extracted coupling in. The
row's figure is the worse side's β over its ideal, Ci1/(Ci1 + Cs1) = 0.828 (SKY130) and 0.829 (SG13G2) for
the first array and Ci2/(Ci2 + Cs2 + Cd2) = 0.585 and 0.575 for the second, and its bound is **at least
0.95**. A second run adds 100 fF from each summing node to ground. Since 1/β is linear in that load, the two
runs give the node's feedback capacitance Cf and its total capacitance Csum = Cf / β.

| kit | row | tt | ss_hot | ss_cold | ff_cold | Csum at tt |
|---|---|---|---|---|---|---|
| sky130 | capcc_beta_int1 | 0.9653 | 0.9696 | 0.9696 | 0.9601 | 1681 fF |
| sky130 | capcc_beta_int2 | 0.9659 | 0.9702 | 0.9702 | 0.9607 | 2291 fF |
| sg13g2 | capcc_beta_int1 | 0.9635 | 0.9667 | 0.9666 | 0.9598 | 1412 fF |
| sg13g2 | capcc_beta_int2 | 0.9619 | 0.9651 | 0.9651 | 0.9580 | 1617 fF |

The figures are from `signoff run signoff/primitives-<kit>.toml`. ff_cold, where the MIM's capacitance is
lowest against the wiring's, is the worst corner for every array. The first drawing read 0.82 (SKY130) and
0.60 (SG13G2) for the first array at tt.

**What the summing node sees.** The worse side's node of each array, summed from the tt pex netlist of the
capbeta benches (fF). "Own bottoms" is the wiring between the side's top plates and its sampling and DAC
bottoms, which sit at AC ground; it is part of each unit's capacitance and equal from unit to unit.

| kit | array | to VSS | own bottoms | to the other side's node | to the other side's output |
|---|---|---|---|---|---|
| sky130 | int1 | 50.0 | 14.7 | 2.9 | 0.8 |
| sky130 | int2 | 66.5 | 50.9 | 3.7 | 0.9 |
| sg13g2 | int1 | 46.8 | 3.7 | 1.3 | 0.8 |
| sg13g2 | int2 | 55.2 | 10.4 | 2.0 | 0.6 |

In the first drawing CIP_TOP to CSN_TOP alone was 96 fF on SKY130 and 209 fF on SG13G2, and CIN_TOP to VSS
114 and 248 fF.

**The allowance for the OTA.** The array's share of the node is what keeps β at 0.95 of its ideal, about
5 % of the node's capacitance. The OTA's input pair and the switches get a share of the same size of their
own, declared in `design/<kit>/bench.param` as 5 % of the node's total capacitance at tt, rounded down to
10 fF: 80 fF on each node of the first array and 110 fF of the second on SKY130, 70 and 80 fF on SG13G2.
The benches print β with that allowance added on each node (`beta_ota_ratio`, no row): 0.921 and 0.922 of
ideal at tt on SKY130 and 0.918 and 0.917 on SG13G2, and at ff_cold 0.910, 0.910, 0.910 and 0.908. The OTA
issues check their input and switches against the allowance (pending row `bench:ota-allowance`), and size the
OTA's gain A from the loop gain A·β that the study asks for (doc/study.md) with the β measured here.

**A second calculation.** `benches/beta_by_hand.py` reads the extracted netlist of a run, takes each MIM
device's capacitance from its W, L and m with the kit's densities, adds every parasitic capacitor, and
solves the capacitive network for β per side (tests in `tests/test_beta_by_hand.py`). On the tt netlists:

| kit | array | bench | by hand | difference |
|---|---|---|---|---|
| sky130 | int1 | 0.96529 | 0.96573 | +0.05 % |
| sky130 | int2 | 0.96590 | 0.96635 | +0.05 % |
| sg13g2 | int1 | 0.96355 | 0.96607 | +0.26 % |
| sg13g2 | int2 | 0.96186 | 0.96449 | +0.27 % |

The difference is the unit's capacitance. SKY130's model gives 2 fF/um^2 over (W + 0.15)(L + 0.15) with no
perimeter term, 1.4 % under the densities' 53.8 fF for a 5 x 5 um unit, and SG13G2's model gives 1.5 fF/um^2 and 0.04 fF/um of
perimeter, 7.8 % under the generator's 41.3 fF. A larger unit shrinks the wiring's share, so the hand figure
sits closer to ideal. The agreement is tight enough that a doubled coupling, a lost group or swapped
outputs would show.

### The switch: `tgate_ron`

Bench `benches/tgate_ron.sp` closes the switch (CLK at vdd, CLKB at 0), sweeps A from 0.01 vdd to vdd in
1 % steps and holds B 10 mV below A by a source that carries the switch current. The figure is the largest
resistance over the sweep, and the bound is **at most 40 kohm**. In bottom-plate sampling two switches sit in
series with the first sampling array. To settle to 1e-4 (-80 dB, under the -75 dBc HD3 rows, so that an
input-dependent resistance leaves no distortion) within about 400 ns of the 488 ns half period takes
9.2 time constants, so 2 R Cs1 <= 43.5 ns. That allows R <= 81 kohm with SKY130's Cs1 (5 units, 269 fF)
and 88 kohm with SG13G2's (6 units, 248 fF). The bound is half of that, to leave room for the reference and
top-plate paths' own resistance and for what extraction adds.

| kit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sky130 | 10.13 | 17.73 | 28.43 | 6.14 |
| sg13g2 | 0.75 | 2.28 | 14.17 | 0.35 |

The table gives kohm from `signoff run signoff/primitives-<kit>.toml`. The first drawing, standard-threshold
devices of W 1 and 2 um at minimum length, met the bound at tt, ss_hot and ff_cold but read 519 kohm on
SKY130 and 60 kohm on SG13G2 at ss_cold, where neither device is on at mid-rail (run `signoff sim` with an
ss_cold corner, before ss_cold joined the configurations). The input's common mode sits at mid-rail, so the
integrator's input switches would open there. SKY130 now uses its low-threshold devices, one narrow finger
each: with two fingers of W 2 and 4 um (1.03 kohm at tt, 2.86 kohm at ss_cold) the bottom plate moved faster
than the top-plate switch could follow, and the sampling top plate fell below ground (doc/ota.md). SG13G2 has no
low-threshold lv device, so its switch is three times wider. This is why ss_cold is a corner of both
primitives configurations.

### The top-plate switch: `switch_top_ron`

The OTA's inputs sit at 0.2 V, so the switches on the summing nodes need no pfet. `switch_top` is one nfet
finger in a p-tap ring, as small as the kit draws it, because each switch on a summing node lowers the
integrator's feedback factor (doc/ota.md). Bench `benches/switch_top_ron.sp` holds A at
`ota_input_common_mode` with 10 mV across the closed switch in each direction and takes the larger
resistance. Settling to 1e-4 takes 9.2 time constants of the loop's 12 ns plus the switch's R Cs1, within the
478 ns phase, so R Cs1 <= 40 ns: R <= 148 kohm on SKY130 and 161 kohm on SG13G2. The bound is half of that,
**at most 70 kohm**, for the same reasons as the bottom-plate switch's.

| kit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sky130 | 2.72 | 4.80 | 3.46 | 1.71 |
| sg13g2 | 3.80 | 6.88 | 7.10 | 2.51 |

The table gives kohm from `signoff run signoff/primitives-<kit>.toml`. SKY130's switch is now a
standard-threshold nfet; the low-threshold one of the first drawing read 2.39 kohm at tt. On SG13G2 the standard nfet conducts
at 0.2 V even at ss_cold on its 1.08 V supply. What one closed and one open `switch_top` add to a summing node
is the OTA's row `switch_summing_cap` (doc/ota.md).

### The gates: `gate_logic_errors` and `inv_tpd`

`lsl::tgate` and `lsl::gate` share `lsl::cmos_blocks`, an nfet row in a p-tap ring under a pfet row in an
n-tap ring in n-well. The nets that both blocks carry (the switch's A and B, a gate's inputs and output) are
joined right of the rings on the spine metal. `lsl::tgate` also draws a bank of switches: give `switches` a
list of `{A B CLK CLKB}` nets, and every switch's fingers share the one nfet row and the one pfet row, each
switched net joined once. Without `switches` it draws the one switch on A, B, CLK and CLKB as before. A
NAND2's series node X (a NOR2's, in its pfets) is a track of its block and no port. Bench `benches/gate_logic.sp` drives all three gates with A toggling every 10 ns and
B every 20 ns and reads each output in the four states. `logic_errors` counts outputs more than 10 % of the
supply from their rail, and its bound is **0**. `inv_tpd_ns`, the inverter's mean delay into 20 fF, has the
bound **5 ns**. The clock generator's non-overlapping phases pass through about 8 gates, which should take
no more than 10 % of the 488 ns half period in which the integrators settle (48 ns, 6 ns a gate).

| kit | logic errors, all corners | inv_tpd tt / ss_hot / ss_cold / ff_cold (ns) |
|---|---|---|
| sky130 | 0 | 0.096 / 0.125 / 0.133 / 0.078 |
| sg13g2 | 0 | 0.083 / 0.119 / 0.118 / 0.061 |

The test cells are large for what they hold (165 to 266 um^2 a gate), because each carries two guard rings
of its own. The clock generator will put its gates in shared rings.

### The pair and the mirror

The pair's offset and the mirror's ratio and output resistance have rows of their own on both kits. Their
benches, bounds, the Pelgrom comparison and the SG13G2 resizing are in doc/matching.md.

## Extracted capacitance against a hand calculation

The bench figure is per CSP unit, from `signoff sim signoff/primitives-<kit>.toml capratio --corner tt`, and
the model and wiring parts come from the pex netlist.

| kit | hand (area x density + perimeter x density) | model alone | wiring | bench |
|---|---|---|---|---|
| sky130 | 2.00 x 25 + 0.19 x 20 = 53.8 fF | 53.05 fF | 2.71 fF | 55.76 fF |
| sg13g2 | 1.50 x 25 = 37.5 fF (area only), 41.3 fF with the generator's 0.19 fF/um perimeter figure | 38.30 fF | 0.46 fF | 38.76 fF |

The densities are those of Magic's generators (`carea`, `cperi`). SG13G2's generator marks its values as
work in progress, and the kit's model sits between the area-only and the perimeter-added hand figures.
Hand and bench agree within 4 % on SKY130 and within 3 % and 6 % on SG13G2. That is tight enough that a
factor of 2 in the density, a lost group or top and bottom plates swapped (which would put the bottom
plate's substrate capacitance in the figure) would show.

## Structure check

`checks/structure.py` checks what extraction and LVS cannot see: that an array keeps its dummy ring, that
a row ends in dummy fingers, that routing channels keep their shield tracks, and that a guard ring is
closed and contacted. It reads no cell name. It finds every element by its geometry in the flattened top
cell and judges it by the nets that KLayout's `LayoutToNetlist` extracts, so that you can rename, flatten
or regroup cells without changing its verdict.

### The rules

| element | how the check finds it | what it requires |
|---|---|---|
| guard ring | a tap polygon with a hole; it is n-type when it lies in n-well | a rectangle with one rectangular hole; on every cut level from the tap up to the first metal, no run along a side longer than `ring_contact_gap` without a cut; every conductor level on those cuts closed around the hole |
| tie net | the net of the innermost ring around an element | the net that dummies and shield tracks sit on |
| finger | a gate: poly over device diffusion, with the nets of its gate, source and drain | nothing on its own |
| row | fingers of one vertical extent inside one ring | at least three fingers; every spacing within one grid step of the row's pitch (its smallest spacing); a dummy finger at each end, with gate, source and drain on the tie net |
| lone transistor | a finger with no other of its extent in its ring | nothing on its own; you declare how many there are |
| capacitor array | MIM top plates inside one ring; the unit is the plate size most of them have | at least 3 x 3 positions, rows at one pitch and columns at one pitch but for one wider gap between the two middle columns of an even number; each position holding one plate of the unit's size that lies wholly over its bottom plate; every outer position a dummy, a plate whose top and bottom plates are on one net |
| channel | tracks, pieces wider than tall, between a row of units and what lies next to it (another row, the ring, the end of the cell) that two or more crossing pieces cross, one of them the row's own | every signal track has tie tracks between it and both edges of the channel along its whole length |

`lsl::capcc` runs the top-plate spines in a column at the array's middle, so the two middle columns of plates
are further apart than the others. The check allows that one gap and reports it on the array's line, for
example `middle column gap 12.34 um`. A wide gap anywhere else fails, and so does a middle gap narrower than
the pitch. Rows keep one pitch.

A crossing piece is a stub, a piece that reaches the row's edge, or a piece taller than wide. On SG13G2 a
top-plate stub is a short TopMetal1 piece that drops through a TopVia1 to a Metal5 runner about 1.5 um from
the row, and the runner crosses the channel without reaching the row. The check counts such a runner as the
row's own, as it does a stub. A tall piece that comes in from the far edge, such as the stub of the row
across a shared channel, counts only on a track that one of the row's own pieces crosses too. Between two
transistor rows that face each other there are two channels, and each row's stubs cross only its own.

The shield rule does not depend on the order of the tracks. A channel shared by two rows that face each
other, or a tie plate under the tracks, passes as long as no signal track lies open towards a row, the
ring or the end of the cell.

You declare on each cell script's `# structure:` line what the check must find, and `make
check-structure KIT=<kit>` passes that line on:

| option | counts |
|---|---|
| `--arrays N` | capacitor arrays |
| `--fet-rows N` | transistor rows (a cascoded mirror has two, a pair one, the switch and the gates two each) |
| `--lone-fets N` | transistors in no row (`guardring_nfet` has one) |
| `--rings N` or `--rings p:N,n:N` | guard rings, of either type or by type |

### Kit facts

Every layer and connection the check uses is in `kits/<kit>.tcl` under `gds`, with the same keys in both
kits, read through `checks/kitfacts.tcl`:

| key | what it holds |
|---|---|
| `diff`, `tap`, `poly`, `nwell` | device diffusion, tap diffusion (both Activ on SG13G2), gate poly, n-well |
| `conductors`, `cuts`, `labels` | every conductor and cut by name, and the text layer of each conductor |
| `mim` | the top plate's layer and the conductor under it that is the bottom plate |
| `connect` | what each cut joins, `{below cut above}`; `active` is diffusion and tap outside the gates |
| `ring_levels` | a guard ring's levels from the tap up to the first metal, cut then conductor |

On SKY130 via3 serves two connections: over the top plate (capm) it is the plate's contact to metal 4,
elsewhere it joins metal 3 to metal 4. The check splits it by the plate's region. If you join both
everywhere, every unit's top and bottom plates short and every unit reads as a dummy.

### Results

`make check-structure KIT=<kit>` on the built cells, every cell passing:

| kit | cell | guard rings (largest gap, cut levels in order) | rows (fingers, pitch) | array |
|---|---|---|---|---|
| sky130 | capcc_int1 | p: 0.235, 0.315 um | | 8 x 12, middle gap 11.94 um, 38 dummies, all 36 outer positions |
| sky130 | capcc_int2 | p: 0.305, 0.255 um | | 8 x 16, middle gap 11.94 um, 46 dummies, all 44 outer positions |
| sky130 | diffpair_in | p: 0.305, 0.365 um | 10 at 1.58 um | |
| sky130 | mirror_n112 | p: 0.255, 0.285 um | 10 at 2.08 um, 10 at 1.58 um | |
| sky130 | mirror_p112 | n: 0.315, 0.305 um | 10 at 2.44 um, 10 at 1.94 um | |
| sky130 | tgate_sw | p: 0.33, 0.21 um; n: 0.22, 0.36 um | 3 at 1.43 um, 3 at 1.79 um | |
| sky130 | gate_inv | p: 0.265, 0.25 um; n: 0.23, 0.32 um | 3 at 1.23 um, 3 at 1.59 um | |
| sky130 | gate_nand2 | p: 0.305, 0.365 um; n: 0.29, 0.325 um | 4 at 1.23 um, 4 at 1.59 um | |
| sky130 | gate_nor2 | p: 0.305, 0.325 um; n: 0.19, 0.325 um | 4 at 1.23 um, 4 at 1.59 um | |
| sky130 | guardring_nfet | p: 0.335, 0.33 um | one lone nfet | |
| sg13g2 | capcc_int1 | p: 0.305 um | | 8 x 14, middle gap 11.325 um, 42 dummies, all 40 outer positions |
| sg13g2 | capcc_int2 | p: 0.305 um | | 8 x 16, middle gap 12.34 um, 48 dummies, all 44 outer positions |
| sg13g2 | diffpair_in | p: 0.31 um | 14 at 1.88 um | |
| sg13g2 | mirror_n112 | p: 0.275 um | 10 at 5.18 um, 10 at 3.18 um | |
| sg13g2 | mirror_p112 | n: 0.275 um | 10 at 2.8 um, 10 at 2.3 um | |
| sg13g2 | tgate_sw | p: 0.28 um; n: 0.315 um | 4 at 1.31 um, 4 at 1.93 um | |
| sg13g2 | gate_inv | p: 0.225 um; n: 0.305 um | 3 at 1.31 um, 3 at 1.93 um | |
| sg13g2 | gate_nand2 | p: 0.205 um; n: 0.25 um | 4 at 1.31 um, 4 at 1.93 um | |
| sg13g2 | gate_nor2 | p: 0.3 um; n: 0.25 um | 4 at 1.31 um, 4 at 1.93 um | |
| sg13g2 | guardring_nfet | p: 0.205 um | one lone nfet | |

The cut levels are licon and mcon on SKY130 and Cont on SG13G2; the limit is 1 um on both. Every row
ends in a dummy at each end. Each kit's cells have 58 channels, and every one has a tie track at both
edges. A top-plate channel lists only the groups that land in it, since a group's track runs only where it
lands. The check takes about 2 s for a kit's ten cells.

When a rule fails, the last line names the element and what is missing, for example:

    structure: FAIL: fet row y=4.33 (nfet, 9 fingers): right end finger at x=17.43 is not a dummy (gate on G, drain on X2; the ring is on VSS)
    structure: FAIL: ring p (-5.86,-3.27;101.68,124.14): mcon gap 107.54 um on the top side exceeds 1 um
    structure: FAIL: channel above fet row y=17.025 (nfet, 10 fingers): track of net GC at y=20.795 (m2) has no shield track above it

### Faults it catches

`tests/test_structure_built.py` builds every cell of both kits with Magic and edits copies with
klayout.db. Every built cell passes as built, fully flattened, and with its dummy cells renamed. These edits
fail, each with a message that names what is missing:

| kit | cell | edit | the check reports |
|---|---|---|---|
| sky130 | mirror_n112, mirror_p112, gate_nor2 | poly of a row's right-end dummy deleted | right end finger not a dummy |
| sky130 | tgate_sw | poly of the pfet row's left-end dummy deleted | left end finger not a dummy |
| sky130 | guardring_nfet, gate_inv, capcc_int1 | the mcon row of one side of a ring deleted | mcon gap on that side |
| sg13g2 | mirror_n112, tgate_sw | the top shield track of a gate channel deleted | the gate track has no shield track above it |
| both | diffpair_in | the right-end dummy's gate via moved onto a signal track, its cell keeping the dummy's name | right end finger not a dummy (gate on GA) |
| both | capcc_int1, capcc_int2 | an outer unit's top-plate via stack moved onto the next track, its cell keeping the dummy's name | outer position not a dummy (top plate on CSP_TOP; CIP_TOP on SG13G2's first array) |
| both | capcc_int1, capcc_int2, diffpair_in | dummy cells emptied | an outer position without a plate; an end finger not a dummy |

The planted faults in `tests/faults/` fail `make check-structure` on both kits: `capcc_dummy_row_deleted`
(the outer row holds active units), `guardring_deleted` (no closed ring, rows with no tie net) and
`diffpair_dummy_deleted` (rows end in active fingers; the mirrors' and gates' rows lose theirs too).
One more fault is for a bench: `nand2_as_nor2` draws the NAND2 test cell, and writes its schematic, as a
NOR2, so LVS still matches; the gate bench catches it on both kits (`spec:gate_logic_errors`: 2 wrong
states at every corner).

### Random deletion draw

`tests/deletion_draw.py` measures what the layout checks catch. It builds both kits' cells fresh, deletes
one drawn shape from a copy, and runs on the edited GDS the structure check, Magic's DRC (the GDS read back
into Magic) and signoff's drc and lvs (on a scratch copy of the repository). It draws a cell at random,
then one shape of that cell's flat view on the diffusion, tap, poly, cut, conductor and MIM layers, so the
same seed gives the same deletions:

    build/venv/bin/python tests/deletion_draw.py --seed 20261223 --per-kit 20

It writes its table to `build/draw/seed-SEED/report.md`, with the edited GDS files beside it, and takes
about 11 minutes for two kits. The draw of seed 20261223 caught these deletions:

| kit | deletions | structure | Magic DRC | signoff drc | signoff lvs | any check |
|---|---|---|---|---|---|---|
| sky130 | 20 | 3 | 1 | 1 | 3 | 4 |
| sg13g2 | 20 | 2 | 4 | 5 | 4 | 6 |

On SG13G2 signoff's lvs did not finish within its time-out on two deletions of a Metal1 pad under a Via1,
which its drc caught. The 30 deletions that no check caught are 14 single cuts of a guard ring, which
leave a run without cuts of 0.51 to 0.55 um, 13 single cuts of contacts that hold 6 to 121, and 3 pieces
of metal that change no net. They stand in `tests/test_structure_built.py` as expected failures. SKY130's
`tgate_sw` has since been redrawn with one finger a side, and its five cases stand at the same places of the
redrawn cell: its contact case now cuts one of two cuts.

### What it does not see

- One array a ring: two arrays inside one ring read as one grid, with holes, and fail.
- Rows run along x. Two rows of one width side by side in one ring read as one row with a wide gap, and
  fail.
- Inner positions may hold dummies, as the spare units do, so an inner unit wired as a dummy passes; LVS
  sees it.
- A channel whose tracks are all gone is no channel; LVS sees the open nets.
- A piece that fewer than two crossing pieces cross, or none of the row's own, is no track and shields
  nothing.
- The middle gap may be any width wider than the pitch. The check does not compare it with the spines it
  holds.
- One cut missing from a contact of several, or from a ring's row while the run without cuts stays
  within the limit, and metal that changes no net.

## Second opinion: the kit's KLayout LVS deck (SG13G2)

`make lvs-klayout KIT=sg13g2` (checks/lvs_klayout.sh, the kit's `run_lvs.py --run_mode=deep`) reports
"Netlists match" for capcc_int1 and guardring_nfet, as signoff's Magic and netgen LVS does. The deck turns
only device-letter lines into devices, so the script converts the schematics' `X...` device calls to `C...`
and `M...` lines in `build/`. The deck merges the dummies into one device with both plates on VSS, as the
schematic has them, and it ignores the nfet's `ng`. SKY130 has no KLayout LVS deck wired, because its deck
wants full model names that the schematics lack.

## Not done here

- No bench measures `guardring_nfet`. It is signed off for DRC, LVS and extraction only.
- The capacitor rows do not measure the top plates' coupling to other groups or to VSS (the coupling table
  under "How `lsl::capcc` keeps the groups matched"). The array is to be redrawn for it.
- No xschem schematics for the benches (`bench:xschem`).
- Area: the first integrator's array alone is 13 760 um^2 on SKY130 and 24 919 um^2 on SG13G2
  (signoff's `capcc_int1.area_um2`). SG13G2's TopMetal1 tracks (1.64 um wide) make its channels tall. The
  modulator's 60 000 um^2 row is not built yet, and on SG13G2 the arrays will need a closer look there.
