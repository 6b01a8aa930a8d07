# SKY130 sizes of the labscaledloop cells; layout/cells/*.tcl read them, the schematics beside this file match them.
set sizes [dict create]

# First integrator's differential array: sampling (CS) and integrating (CI) groups, P and N sides.
# Unit counts are the study's (design/sky130/coefficients.toml, [counts] cs1 and ci1; tests/test_sizes.py
# holds them equal); unit 5 x 5 um (about 54 fF); 6 x 10 inner grid with 2 spare units.
dict set sizes capcc_int1 {groups {CSP 5 CIP 24 CSN 5 CIN 24} rows 6 cols 10 w 5.0 l 5.0}

# Second integrator's differential array: sampling (CS, from the first integrator), DAC (CD) and integrating (CI)
# groups a side, the study's cs2, cd2 and ci2.
dict set sizes capcc_int2 {groups {CSP 12 CDP 5 CIP 24 CSN 12 CDN 5 CIN 24} rows 6 cols 14 w 4.0 l 6.0}

# A one-finger nfet inside a p-tap guard ring.
dict set sizes guardring_nfet {w 2.0 l 0.5}

# The OTA's input-pair size class: 4 fingers a side, ABBA, one dummy finger at each row end.
dict set sizes diffpair_in {kind nfet w 2.5 l 0.5 fingers 4 pattern ABBA}

# A 1:1:2 cascoded nfet mirror, 2 fingers per unit of ratio; cascodes above the mirror devices.
dict set sizes mirror_n112 {kind nfet w 2.0 l 1.0 ratio {1 1 2} unit 2 cascode_w 2.0 cascode_l 0.5}

# The same mirror in pfets, sources and body on VDD: the OTA's current sources on the supply side.
dict set sizes mirror_p112 {kind pfet w 2.0 l 1.0 ratio {1 1 2} unit 2 cascode_w 2.0 cascode_l 0.5 tie VDD}

# The integrators' bottom-plate switch: low-threshold devices (at ss_cold the standard ones leave mid-rail open),
# one narrow finger each side at the pfet_lvt's minimum length. Its on-resistance, a few kohm at the rails,
# stays above the top-plate switch's, so that a bottom plate moving by up to 1.47 V drags the sampling top
# plate no lower than the summing node (doc/ota.md); on-resistance row tgate_ron in doc/primitives.md.
dict set sizes tgate_sw {nkind nfet_lvt pkind pfet_lvt wn 0.42 wp 0.84 fingers 1}

# The integrators' top-plate switch: a lone standard-threshold nfet, since the summing nodes sit at the OTA's
# 0.2 V input common mode, at the smallest size the kit models (W 0.42, L 0.15) to add the least to the node.
# Standard threshold because the summing node falls to about -0.2 V while the OTA slews a large step: the open
# switch then has its gate 0.2 V over its source, 0.4 V under its threshold at ff_hot, where a low-threshold
# device would pass six times the current (doc/ota.md); on-resistance row switch_top_ron in
# signoff/primitives-sky130.toml.
dict set sizes switch_top {kind nfet w 0.42 l 0.15 fingers 1}

# Logic for the clock generator, the SR latch and the DAC drivers: pfets twice the nfets' width, series
# devices twice the width of a single one.
dict set sizes gate_inv {type inv wn 1.0 wp 2.0}
dict set sizes gate_nand2 {type nand2 wn 2.0 wp 2.0}
dict set sizes gate_nor2 {type nor2 wn 1.0 wp 4.0}

# The integrators' folded-cascode OTA: a pfet input pair at 0.2 V input common mode (doc/ota.md says why: the
# nfet pair's flicker noise filled the band), a pfet tail, nfet folding sinks on VCMFB under nfet cascodes,
# cascoded pfet output sources, 2 uA into IBIAS setting every branch. Every nfet current finger is the IBIAS
# diode's own (W 6, L 3), so that the sinks carry what the bias says and the CMFB has little to correct; the
# pfet current fingers are the VBP diode's (W 4, L 2). The IBIAS diode B0 and the VBP feed B1 sit under
# cascodes KB0 and KB1 of the sinks' cascode width, so that they run at about the sinks' VDS (3 fingers each
# keep B0 a few mV above it); without them the output common mode carried the 3 mV that their larger VDS gave
# at 1.98 V. One row per size, fingers per device (the names of xschem/ota_fc.sch), stacked in this order
# from the bottom of each ring; a dummy finger ends each row. Only narrow rows sit mid-ring: a wider one would
# lie more than 15 um from every tap (Magic's full rules, LU.2 and LU.3), which is why the pfet cascodes are
# one wide finger each.
dict set sizes ota_fc {rows {
    nsource  {kind nfet w 6.0 l 3.0 devices {QP 5 QN 5 B0 1 B1 1 B2 1}}
    ndiode   {kind nfet w 0.42 l 2.0 devices {B3 1}}
    ncascode {kind nfet w 2.0 l 0.5 devices {KP 2 KN 2 KB0 3 KB1 3}}
    psource  {kind pfet w 4.0 l 2.0 devices {T 8 SP 1 SN 1 BP0 1 BP2 1}}
    pcascode {kind pfet w 8.0 l 0.5 devices {CP 1 CN 1}}
    pdiode   {kind pfet w 0.42 l 1.3 devices {BP1 1}}
    pair     {kind pfet w 2.5 l 0.5 devices {IP 8 IN 8}}
}}

# The OTA's switched-capacitor common-mode feedback: a sensing and two sampling units a side inside a dummy ring,
# eight low-threshold switches in one pair of rings. Units of 4 x 4 um (35.0 fF), so that the three a side load
# the output no more than two of the first array's 53.8 fF did: with one sampling unit a side the common mode
# took 22 cycles from VCMFB at VDD at ss_cold, and two bring it to 19 (cmfb_start, at most 20).
dict set sizes cmfb_sc {w 4.0 l 4.0 sense 1 sample 2 switch {nkind nfet_lvt pkind pfet_lvt wn 1.0 wp 2.0 fingers 1}}
