# SG13G2 sizes of the labscaledloop cells; layout/cells/*.tcl read them, the schematics beside this file match them.
set sizes [dict create]

# First integrator's differential array: sampling (CS) and integrating (CI) groups, P and N sides.
# Unit counts are the study's (design/sg13g2/coefficients.toml, [counts] cs1 and ci1; tests/test_sizes.py
# holds them equal); unit 5 x 5 um of cap_cmim (about 41 fF at 1.5 fF/um^2), near the 40 fF unit the plan's
# area estimate assumed for this kit; 6 x 12 inner grid with 2 spare units.
dict set sizes capcc_int1 {groups {CSP 6 CIP 29 CSN 6 CIN 29} rows 6 cols 12 w 5.0 l 5.0}

# Second integrator's differential array: sampling (CS, from the first integrator), DAC (CD) and integrating (CI)
# groups a side, the study's cs2, cd2 and ci2.
dict set sizes capcc_int2 {groups {CSP 12 CDP 5 CIP 23 CSN 12 CDN 5 CIN 23} rows 6 cols 14 w 5.0 l 5.0}

# A one-finger nfet inside a p-tap guard ring.
dict set sizes guardring_nfet {w 2.0 l 0.5}

# The OTA's input-pair size class: 6 fingers a side (W 2.5, L 0.7: the area the offset row needs at 1.2 V),
# ABBA, one dummy finger at each row end.
dict set sizes diffpair_in {kind nfet w 2.5 l 0.7 fingers 6 pattern ABBA}

# A 1:1:2 cascoded nfet mirror, 2 fingers per unit of ratio; cascodes above the mirror devices. Long devices
# (L 4 and 2 um): sg13_lv_nmos has little intrinsic gain at short lengths, and the output resistance row needs it.
dict set sizes mirror_n112 {kind nfet w 4.0 l 4.0 ratio {1 1 2} unit 2 cascode_w 4.0 cascode_l 2.0}

# The same mirror in pfets, sources and body on VDD: the OTA's current sources on the supply side.
dict set sizes mirror_p112 {kind pfet w 2.0 l 1.0 ratio {1 1 2} unit 2 cascode_w 2.0 cascode_l 0.5 tie VDD}

# The integrators' switch: 2 fingers each side, minimum length, wide enough to keep mid-rail closed at
# ss_cold (1.08 V, where both devices are near threshold; the kit's lv devices have no low-threshold kind);
# on-resistance row in doc/primitives.md.
dict set sizes tgate_sw {wn 3.0 wp 6.0 fingers 2}

# The integrators' top-plate switch: a lone nfet (the kit has no low-threshold kind) at the 0.2 V the OTA's
# inputs are provisionally held at, at minimum length and the narrowest width whose diffusion holds a contact
# (W 0.3); on-resistance row switch_top_ron in signoff/primitives-sg13g2.toml.
dict set sizes switch_top {kind nfet w 0.3 l 0.13 fingers 1}

# Logic for the clock generator, the SR latch and the DAC drivers: pfets twice the nfets' width, series
# devices twice the width of a single one.
dict set sizes gate_inv {type inv wn 1.0 wp 2.0}
dict set sizes gate_nand2 {type nand2 wn 2.0 wp 2.0}
dict set sizes gate_nor2 {type nor2 wn 1.0 wp 4.0}

# The integrators' folded-cascode OTA at 1.2 V: SKY130's rows and branch currents, sized for this kit's lv
# devices (doc/ota.md). The pfet pair is short and wide (W 6, L 0.25): at 8 uA a side it sits in weak
# inversion, where its gate capacitance per area is far below the L 0.5 pair's, and its area keeps the pair's
# flicker noise near the first array's kT/C. The output sources (W 12, L 2) and the pfet cascodes (W 16) are
# wide for about 0.12 V of VDSAT each; the VBPC diode BP1 (L 0.5) sets their cascode node about 0.2 V under
# vdd and the VBNC diode B3 (L 1.0) sets the folding nodes near 0.17 V at tt. The nfet cascodes are long
# (L 2), since the kit's nfets have an intrinsic gain of only about 20 to 30 at 0.15 V.
dict set sizes ota_fc {rows {
    nsource  {kind nfet w 6.0 l 3.0 devices {QP 5 QN 5 B0 1 B1 1 B2 1}}
    ndiode   {kind nfet w 0.42 l 1.0 devices {B3 1}}
    ncascode {kind nfet w 4.0 l 2.0 devices {KP 2 KN 2 KB0 3 KB1 3}}
    psource  {kind pfet w 12.0 l 2.0 devices {T 8 SP 1 SN 1 BP0 1 BP2 1}}
    pcascode {kind pfet w 16.0 l 0.5 devices {CP 1 CN 1}}
    pdiode   {kind pfet w 0.42 l 0.5 devices {BP1 1}}
    pair     {kind pfet w 6.0 l 0.25 devices {IP 8 IN 8}}
}}

# The OTA's switched-capacitor common-mode feedback, provisional: a sensing and a sampling unit a side, the
# first array's unit, inside a dummy ring; eight switches in one pair of rings, standard devices (the kit has
# no low-threshold kind) at a quarter of the integrators' switch width, as on SKY130. No bench measures them yet.
dict set sizes cmfb_sc {w 5.0 l 5.0 sense 1 sample 1 switch {nkind nfet pkind pfet wn 1.5 wp 3.0 fingers 1}}
