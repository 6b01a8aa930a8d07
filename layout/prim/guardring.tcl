# Guard ring
# lsl::guardring draws a closed tap ring around a box, contacted to the conductor and up to first metal
# along its whole length, and pins its net. lsl::tie_to_ring and lsl::wrap_in_ring put a cell inside one.

namespace eval lsl {}

proc lsl::guardring_defaults {} {
    return [dict create type p net VSS width [fact tap_rules width] space [fact tap_rules device_space]]
}

# The four sides of a ring whose centre line is the box (x0 y0 x1 y1), each as a rectangle of width w.
proc lsl::ring_sides {x0 y0 x1 y1 w} {
    set h [expr {$w / 2.0}]
    return [list \
        [list [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]] \
        [list [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]]]
}

# Draw the ring in the edit cell around the inner box {x0 y0 x1 y1} (um), clear of it by the tap's
# space (default the tap's spacing to devices); returns the ring's outer box. type is p (substrate) or n (in an n-well).
proc lsl::guardring {box args} {
    set p [dict merge [guardring_defaults] $args]
    dict with p {}
    set tap [fact tap $type]
    lassign $box bx0 by0 bx1 by1
    set o [expr {$space + $width / 2.0}]
    set c [list [expr {$bx0 - $o}] [expr {$by0 - $o}] [expr {$bx1 + $o}] [expr {$by1 + $o}]]
    set metals [metal_range [dict get [fact tap_metal] conductor] [dict get [fact tap_metal] first_metal]]

    # Draw the tap strip and its contacts
    foreach s [ring_sides {*}$c $width] { rect [dict get $tap diff] {*}$s }
    # Run contacts the whole length: Magic cuts them into an array when it writes GDS.
    foreach s [ring_sides {*}$c [fact tap_rules contact]] { rect [dict get $tap contact] {*}$s }

    # Stack the metals up to first metal
    set wm [fact tap_rules conductor_width]
    foreach s [ring_sides {*}$c $wm] { rect [lindex $metals 0] {*}$s }
    foreach lower [lrange $metals 0 end-1] upper [lrange $metals 1 end] {
        set v [fact via [list $lower $upper]]
        set wm [landing $lower $upper]
        foreach s [ring_sides {*}$c [dict get $v size]] { rect [dict get $v type] {*}$s }
        foreach s [ring_sides {*}$c $wm] { rect $upper {*}$s }
    }
    set first [lindex $metals end]
    set outer [list [expr {[lindex $c 0] - $width / 2.0}] [expr {[lindex $c 1] - $width / 2.0}] \
                    [expr {[lindex $c 2] + $width / 2.0}] [expr {[lindex $c 3] + $width / 2.0}]]

    # Enclose an n-tap in its well
    if {[dict get $tap well] ne {}} {
        set e [fact tap_rules well_enclosure]
        rect [dict get $tap well] {*}[lmap v $outer s {-1 -1 1 1} {expr {$v + $s * $e}}]
    }

    # Pin the net mid-way along the bottom side
    set xm [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
    set h [expr {$wm / 2.0}]
    pin $net $first [expr {$xm - $h}] [expr {[lindex $c 1] - $h}] [expr {$xm + $h}] [expr {[lindex $c 1] + $h}]
    return $outer
}

# Tie a net to the ring: a via stack from the net's port {layer x y} down to first metal, then a wire to
# the ring's bottom side (outer box as lsl::guardring returns it).
proc lsl::tie_to_ring {port outer} {
    lassign $port layer x y
    set m1 [dict get [fact tap_metal] first_metal]
    via_stack $layer $m1 $x $y
    set yr [expr {[lindex $outer 1] + [fact tap_rules width] / 2.0}]
    wire $m1 $x $y $x $yr [landing $m1 [metal_above $m1]]
}

# The usual test-cell top: the inner cell as drawn, a ring around it, the tie port tied to the ring, and
# every other port pinned again in this cell (ports are labelled in the top cell). Returns the ring's box.
proc lsl::wrap_in_ring {inner ports tie args} {
    place_as_is $inner
    set ring [guardring [cell_bbox $inner] {*}$args]
    tie_to_ring [dict get $ports $tie] $ring

    # Pin every other port again
    dict for {name at} $ports {
        if {$name eq $tie} continue
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ring
}
