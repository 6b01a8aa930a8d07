# Every IHP SG13G2 fact that the labscaledloop primitives and checks use; no layer or rule is named outside kits/.
# Lengths are in um. Layer names are Magic's (ihp-sg13g2 tech) unless under gds, which holds GDS layer/datatype pairs.

set kit [dict create]

dict set kit name        sg13g2
dict set kit signoff_kit ihp-sg13g2
# Magic set-up, under $PDK_ROOT.
dict set kit magicrc     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# ngspice for the project's own decks: the kit's init file (it loads the PSP OSDI models from $PDK_ROOT/$PDK) and
# its typical model sections (library, section), both under $PDK_ROOT; signoff's runs take their models from
# signoff itself.
dict set kit spice_init ihp-sg13g2/libs.tech/ngspice/.spiceinit
dict set kit spice_typical {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
dict set kit grid        0.005
dict set kit vdd         1.2

# Keys that only this kit carries (its KLayout LVS deck); every other key is every kit's.
dict set kit optional_keys {klayout_lvs via_lower_enclosure}

# Routing metals, lowest first: minimum width, spacing and area (um^2) (m6 is TopMetal1, m7 TopMetal2).
dict set kit metal m1 {width 0.16 space 0.18 area 0.09}
dict set kit metal m2 {width 0.20 space 0.21 area 0.144}
dict set kit metal m3 {width 0.20 space 0.21 area 0.144}
dict set kit metal m4 {width 0.20 space 0.21 area 0.144}
dict set kit metal m5 {width 0.20 space 0.21 area 0.144}
dict set kit metal m6 {width 1.64 space 1.64 area 0.0}
dict set kit metal m7 {width 2.00 space 2.00 area 0.0}
dict set kit metal_order {m1 m2 m3 m4 m5 m6 m7}
# Space beside a wire wider than width (M1.e, Mn.e; the rules ask it over a parallel run past 1 um, and
# every wide track here runs far longer).
dict set kit metal_wide {m1 {width 0.30 space 0.22} m2 {width 0.39 space 0.24} m3 {width 0.39 space 0.24} m4 {width 0.39 space 0.24} m5 {width 0.39 space 0.24}}

# Contacts between neighbouring metals: Magic contact type, its drawn size and the metal around it on every side.
dict set kit via {m1 m2} {type via1 size 0.20 enclosure 0.05}
dict set kit via {m2 m3} {type via2 size 0.20 enclosure 0.05}
dict set kit via {m3 m4} {type via3 size 0.20 enclosure 0.05}
dict set kit via {m4 m5} {type via4 size 0.20 enclosure 0.05}
dict set kit via {m5 m6} {type via5 size 0.62 enclosure 0.32}
dict set kit via {m6 m7} {type via6 size 1.90 enclosure 0.20}
# Magic's via5 (TopVia1) is drawn with Metal5's 0.1 um enclosure inside it: Metal5 needs no more around it.
dict set kit via_lower_enclosure {{m5 m6} 0.0}

# Substrate and well taps: diffusion and contact types, the strip they need, and the well around an n-tap.
dict set kit tap p {diff psd contact psc well {}}
dict set kit tap n {diff nsd contact nsc well nwell}
dict set kit tap_rules {width 0.30 contact 0.16 conductor_width 0.26 well_enclosure 0.31 device_space 0.30 cap_space 1.0}
# The tap contact lands on Metal1 directly: conductor and first metal are one.
dict set kit tap_metal {conductor m1 first_metal m1}

# MIM capacitor: Magic's generator, the SPICE device, the plates and where each plate is reached.
dict set kit cap generator  sg13g2::cap_cmim
dict set kit cap device     cap_cmim
dict set kit cap unit       {w 5.0 l 5.0}
# Plate sizes the generator draws as given, from sg13g2::cap_cmim_defaults. sg13g2::cap_check moves a size
# outside them to the nearest limit.
dict set kit cap limits     {wmin 2.0 wmax 30.0 lmin 2.0 lmax 30.0}
dict set kit cap density    {area_ff_um2 1.50 perimeter_ff_um 0.19}
dict set kit cap plate_layer m5
dict set kit cap top_contact mimcc
# Bottom-plate stubs run on the plate metal and meet tracks one metal lower, joined on spines of the plate metal.
# Top-plate tracks run below the plate metal, so that no summing-node track lies on the bottom plates' metal;
# their spines lie one metal lower still.
dict set kit cap bottom_route {stub m5 runner m5 track m4 spine m5}
dict set kit cap top_route    {stub m6 runner m5 track m4 spine m3}
# Clearance from a unit's bottom plate to any unrelated plate-metal shape. Metal5 needs 0.24 um beside wide
# lines; 0.6 um also keeps a stub's TopVia1 clear of the next unit's MIM contact (Magic's 1.17 um rule), which
# 0.3 um breaks.
dict set kit cap unit_gap 0.6
# Space between a top-plate track and the grounded shield track beside it: wider than the metal's rule, so that
# the summing node's coupling to ground stays within its share of the feedback factor.
dict set kit cap shield_space 1.0

# Transistors from Magic's generators, with the finger sizes each draws as given. lmin and wmin come from
# the device's defaults proc (sg13g2::sg13_lv_nmos_defaults and sg13g2::sg13_lv_pmos_defaults);
# the generator's check draws the minimum in place of a smaller size. wmax and lmax are the 29 um to which
# sg13g2::mos_check's tap-spacing estimate sets an oversize device.
dict set kit nfet {generator sg13g2::sg13_lv_nmos device sg13_lv_nmos lmin 0.13 wmin 0.15 lmax 29.0 wmax 29.0 params {guard 0 viagate 0 botc 0}}
dict set kit pfet {generator sg13g2::sg13_lv_pmos device sg13_lv_pmos lmin 0.13 wmin 0.15 lmax 29.0 wmax 29.0 params {guard 0 viagate 0 botc 0}}
# Tap-spacing estimate of sg13g2::mos_check: a one-finger device spans its width plus twice the clearance
# by its length plus twice the clearance (um). Past the extent both ways the check sets the width to 29 um,
# which is still past it, and loops without end.
dict set kit fet_tap_estimate {clearance 1.0 extent 30.0}

# How the kit's SPICE models take a size, for the xschem device symbols: a format of w and l in um for
# transistors (one finger each; m counts the fingers) and for the MIM capacitor.
dict set kit spice {fet {w=%gu l=%gu ng=1} cap {w=%gu l=%gu}}

# Transistor rows (lsl::fetrows): finger stubs on one metal, channel tracks one above, spines above that;
# the gap between neighbouring fingers' cells and between a channel's tracks and what lies beside it.
dict set kit fet_route {stub m1 track m2 spine m3}
dict set kit fet_gap 0.5
dict set kit fet_route_gap 0.3

# GDS layers (layer datatype) that checks/structure.py reads. Diffusion holds the transistors, tap the
# guard rings (both Activ here); active is the check's own name for both outside the gates.
dict set kit gds diff  {1 0}
dict set kit gds tap   {1 0}
dict set kit gds poly  {5 0}
dict set kit gds nwell {31 0}
dict set kit gds conductors {m1 {8 0} m2 {10 0} m3 {30 0} m4 {50 0} m5 {67 0} m6 {126 0} m7 {134 0}}
dict set kit gds labels     {m1 {8 25} m2 {10 25} m3 {30 25} m4 {50 25} m5 {67 25} m6 {126 25} m7 {134 25}}
dict set kit gds cuts       {cont {6 0} via1 {19 0} via2 {29 0} via3 {49 0} via4 {66 0} via5 {125 0} \
    via6 {133 0} vmim {129 0}}
# MIM capacitor: the top plate's layer and the conductor under it that is the bottom plate.
dict set kit gds mim {top {36 0} bottom m5}
# What each cut joins, {below cut above}; the top plate (mim) has a cut of its own, Vmim.
dict set kit gds connect {{active cont m1} {poly cont m1} {m1 via1 m2} {m2 via2 m3} {m3 via3 m4} \
    {m4 via4 m5} {m5 via5 m6} {mim vmim m6} {m6 via6 m7}}
# A guard ring's levels from the tap up to the first metal, cut then conductor.
dict set kit gds ring_levels {cont m1}
# Longest run of a ring side that may hold no contact before the ring counts as not contacted there.
dict set kit ring_contact_gap 1.0

# Magic's saved-file name of each metal, as lsl::mag_rects reads it back.
dict set kit mag_type {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5 m6 metal6 m7 metal7}

# The kit's own KLayout LVS deck, under $PDK_ROOT: make lvs-klayout runs it as a second opinion.
dict set kit klayout_lvs ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
