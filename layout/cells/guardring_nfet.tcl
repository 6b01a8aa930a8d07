# guardring_nfet: one nfet from the kit's generator inside a p-tap guard ring (the ring is its body).
# structure: --arrays 0 --rings p:1 --fet-rows 0 --lone-fets 1
set s [dict get $sizes guardring_nfet]
lsl::new_cell guardring_nfet
set pads [lsl::device nfet m0 0 0 w [dict get $s w] l [dict get $s l]]
lsl::guardring [lsl::cell_bbox guardring_nfet] type p net VSS
set m1 [dict get [lsl::fact tap_metal] first_metal]
dict for {name b} $pads { lsl::pin $name $m1 {*}$b }
