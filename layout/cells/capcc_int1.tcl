# capcc_int1: the first integrator's differential capacitor array inside a p-tap guard ring, dummies tied to VSS.
# structure: --arrays 1 --rings p:1 --fet-rows 0 --lone-fets 0
set ports [lsl::capcc capcc_int1_array {*}[dict get $sizes capcc_int1]]
lsl::new_cell capcc_int1
lsl::wrap_in_ring capcc_int1_array $ports DUM type p net VSS space [lsl::fact tap_rules cap_space]
