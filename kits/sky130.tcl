# Every SKY130 fact that the labscaledloop primitives and checks use; no layer or rule is named outside kits/.
# Lengths are in um. Layer names are Magic's (sky130A tech) unless under gds, which holds GDS layer/datatype pairs.

set kit [dict create]

dict set kit name        sky130
dict set kit signoff_kit sky130
# Magic set-up, under $PDK_ROOT.
dict set kit magicrc     sky130A/libs.tech/magic/sky130A.magicrc
# ngspice for the project's own decks: the kit's init file and its typical model sections (library, section),
# both under $PDK_ROOT; signoff's runs take their models from signoff itself.
dict set kit spice_init sky130A/libs.tech/ngspice/spinit
dict set kit spice_typical {sky130A/libs.tech/combined/sky130.lib.spice tt}
dict set kit grid        0.005
dict set kit vdd         1.8

# Keys that only this kit carries (its low-threshold switch devices); every other key is every kit's.
dict set kit optional_keys {nfet_lvt pfet_lvt}

# Routing metals, lowest first: minimum width, spacing and area (um^2).
dict set kit metal li {width 0.17 space 0.17 area 0.0561}
dict set kit metal m1 {width 0.14 space 0.14 area 0.083}
dict set kit metal m2 {width 0.14 space 0.14 area 0.0676}
dict set kit metal m3 {width 0.30 space 0.30 area 0.24}
dict set kit metal m4 {width 0.30 space 0.30 area 0.24}
dict set kit metal m5 {width 1.60 space 1.60 area 4.0}
dict set kit metal_order {li m1 m2 m3 m4 m5}
# Space beside a wire wider than width (m1.3b, m2.3b, m3.3d, m4.3d).
dict set kit metal_wide {m1 {width 3.0 space 0.28} m2 {width 3.0 space 0.28} m3 {width 3.0 space 0.40} m4 {width 3.0 space 0.40}}

# Contacts between neighbouring metals: Magic contact type, its drawn size and the metal around it on every side.
dict set kit via {li m1} {type mcon size 0.17 enclosure 0.06}
dict set kit via {m1 m2} {type via1 size 0.26 enclosure 0.05}
dict set kit via {m2 m3} {type via2 size 0.28 enclosure 0.05}
dict set kit via {m3 m4} {type via3 size 0.32 enclosure 0.06}
dict set kit via {m4 m5} {type via4 size 1.18 enclosure 0.12}

# Substrate and well taps: diffusion and contact types, the strip they need, and the well around an n-tap.
dict set kit tap p {diff psd contact psc well {}}
dict set kit tap n {diff nsd contact nsc well nwell}
dict set kit tap_rules {width 0.41 contact 0.17 conductor_width 0.33 well_enclosure 0.18 device_space 0.27 cap_space 1.0}
dict set kit tap_metal {conductor li first_metal m1}

# MIM capacitor: Magic's generator, the SPICE device, the plates and where each plate is reached.
dict set kit cap generator  sky130::sky130_fd_pr__cap_mim_m3_1
dict set kit cap device     sky130_fd_pr__cap_mim_m3_1
dict set kit cap unit       {w 5.0 l 5.0}
# Plate sizes the generator draws as given, from sky130::sky130_fd_pr__cap_mim_m3_1_defaults. sky130::cap_check
# moves a size outside them to the nearest limit.
dict set kit cap limits     {wmin 2.0 wmax 30.0 lmin 2.0 lmax 30.0}
dict set kit cap density    {area_ff_um2 2.00 perimeter_ff_um 0.19}
dict set kit cap plate_layer m3
dict set kit cap top_contact mimcc
# Bottom-plate stubs run on the plate metal and meet tracks one metal lower, joined on spines of the plate metal.
# Top-plate tracks run below the plate metal, so that no summing-node track lies on the bottom plates' metal;
# their spines lie one metal lower still.
dict set kit cap bottom_route {stub m3 runner m3 track m2 spine m3}
dict set kit cap top_route    {stub m4 runner m4 track m2 spine m1}
# Clearance from a unit's bottom plate to any unrelated plate-metal shape (capm.2b 1.2 um; capm.11 1.34 um from
# the capm edge, which lies 0.2 um inside the plate).
dict set kit cap unit_gap 1.2
# Space between a top-plate track and the grounded shield track beside it: wider than the metal's rule, so that
# the summing node's coupling to ground stays within its share of the feedback factor.
dict set kit cap shield_space 0.3

# Transistors from Magic's generators, with the finger sizes each draws as given. lmin and wmin come from
# the device's defaults proc (sky130::sky130_fd_pr__nfet_01v8_defaults and the others);
# the generator's check draws the minimum in place of a smaller size. wmax and lmax are the 29 um to which
# sky130::mos_check's tap-spacing estimate sets an oversize device.
dict set kit nfet {generator sky130::sky130_fd_pr__nfet_01v8 device sky130_fd_pr__nfet_01v8 lmin 0.15 wmin 0.42 lmax 29.0 wmax 29.0 params {guard 0 botc 0}}
dict set kit pfet {generator sky130::sky130_fd_pr__pfet_01v8 device sky130_fd_pr__pfet_01v8 lmin 0.15 wmin 0.42 lmax 29.0 wmax 29.0 params {guard 0 botc 0}}
# Low-threshold devices, for switches that must conduct at mid-rail down to the slow cold corner.
dict set kit nfet_lvt {generator sky130::sky130_fd_pr__nfet_01v8_lvt device sky130_fd_pr__nfet_01v8_lvt lmin 0.15 wmin 0.42 lmax 29.0 wmax 29.0 params {guard 0 botc 0}}
dict set kit pfet_lvt {generator sky130::sky130_fd_pr__pfet_01v8_lvt device sky130_fd_pr__pfet_01v8_lvt lmin 0.35 wmin 0.42 lmax 29.0 wmax 29.0 params {guard 0 botc 0}}
# Tap-spacing estimate of sky130::mos_check: a one-finger device spans its width plus twice the clearance
# by its length plus twice the clearance (um). Past the extent both ways the check sets the width to 29 um,
# which is still past it, and loops without end.
dict set kit fet_tap_estimate {clearance 1.0 extent 30.0}

# How the kit's SPICE models take a size, for the xschem device symbols: a format of w and l in um for
# transistors (one finger each; m counts the fingers) and for the MIM capacitor.
dict set kit spice {fet {W=%g L=%g nf=1} cap {W=%g L=%g}}

# Transistor rows (lsl::fetrows): finger stubs on one metal, channel tracks one above, spines above that;
# the gap between neighbouring fingers' cells and between a channel's tracks and what lies beside it.
dict set kit fet_route {stub m1 track m2 spine m3}
dict set kit fet_gap 0.5
dict set kit fet_route_gap 0.3

# GDS layers (layer datatype) that checks/structure.py reads. Diffusion holds the transistors, tap the
# guard rings; active is the check's own name for both outside the gates.
dict set kit gds diff  {65 20}
dict set kit gds tap   {65 44}
dict set kit gds poly  {66 20}
dict set kit gds nwell {64 20}
dict set kit gds conductors {li {67 20} m1 {68 20} m2 {69 20} m3 {70 20} m4 {71 20} m5 {72 20}}
dict set kit gds labels     {li {67 5} m1 {68 5} m2 {69 5} m3 {70 5} m4 {71 5} m5 {72 5}}
dict set kit gds cuts       {licon {66 44} mcon {67 44} via1 {68 44} via2 {69 44} via3 {70 44} via4 {71 44}}
# MIM capacitor: the top plate's layer and the conductor under it that is the bottom plate.
dict set kit gds mim {top {89 44} bottom m3}
# What each cut joins, {below cut above}. via3 serves two: on the top plate (mim) it is the plate's contact.
dict set kit gds connect {{active licon li} {poly licon li} {li mcon m1} {m1 via1 m2} {m2 via2 m3} \
    {m3 via3 m4} {mim via3 m4} {m4 via4 m5}}
# A guard ring's levels from the tap up to the first metal, cut then conductor.
dict set kit gds ring_levels {licon li mcon m1}
# Longest run of a ring side that may hold no contact before the ring counts as not contacted there.
dict set kit ring_contact_gap 1.0

# Magic's saved-file name of each metal, as lsl::mag_rects reads it back.
dict set kit mag_type {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
