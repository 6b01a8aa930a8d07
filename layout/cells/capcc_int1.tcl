# capcc_int1: the first integrator's differential capacitor array inside a p-tap guard ring, dummies tied to VSS.
set s [dict get $sizes capcc_int1]
set ports [lsl::capcc capcc_int1_array {*}$s]
lsl::new_cell capcc_int1
lsl::place_as_is capcc_int1_array
set ring [lsl::guardring [lsl::cell_bbox capcc_int1_array] type p net VSS width [lsl::fact tap_rules width] \
    space [lsl::fact tap_rules cap_space]]
# The dummy net goes down to first metal and out to the ring's bottom side.
lassign [dict get $ports DUM] layer x y
set m1 [dict get [lsl::fact tap_metal] first_metal]
lsl::via_stack $layer $m1 $x $y
lsl::wire $m1 $x $y $x [expr {[lindex $ring 1] + [lsl::fact tap_rules width] / 2.0}] [lsl::landing $m1 [lsl::metal_above $m1]]
dict for {name at} $ports {
    if {$name eq "DUM"} continue
    lassign $at layer x y
    set h [expr {[lsl::fact metal $layer width] / 2.0}]
    lsl::pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
