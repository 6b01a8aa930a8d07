# capcc_int2: the second integrator's differential capacitor array (Cs2, Cd2 and Ci2 a side) inside a p-tap guard ring, dummies tied to VSS.
# structure: --arrays 1 --rings p:1 --fet-rows 0 --lone-fets 0
set ports [lsl::capcc capcc_int2_array {*}[dict get $sizes capcc_int2]]
lsl::new_cell capcc_int2
lsl::wrap_in_ring capcc_int2_array $ports DUM type p net VSS space [lsl::fact tap_rules cap_space]
