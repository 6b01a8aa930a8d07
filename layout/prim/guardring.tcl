# lsl::guardring — a closed tap ring around a box, contacted to the conductor and first metal along its whole length.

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
    set first [dict get [fact tap_metal] first_metal]
    set cond [dict get [fact tap_metal] conductor]
    set mcon [fact via [list $cond $first]]
    set wm [expr {max([fact metal $first width], [dict get $mcon size] + 2 * [dict get $mcon enclosure])}]
    foreach layer [list [dict get $tap diff] $cond $first] w [list $width [fact tap_rules li_width] $wm] {
        foreach s [ring_sides {*}$c $w] { rect $layer {*}$s }
    }
    # Contacts run the whole length: Magic cuts them into an array when it writes GDS.
    set ct [fact tap_rules contact]
    foreach s [ring_sides {*}$c $ct] { rect [dict get $tap contact] {*}$s }
    foreach s [ring_sides {*}$c [dict get $mcon size]] { rect [dict get $mcon type] {*}$s }
    set outer [list [expr {[lindex $c 0] - $width / 2.0}] [expr {[lindex $c 1] - $width / 2.0}] \
                    [expr {[lindex $c 2] + $width / 2.0}] [expr {[lindex $c 3] + $width / 2.0}]]
    if {[dict get $tap well] ne {}} {
        set e [fact tap_rules well_enclosure]
        rect [dict get $tap well] {*}[lmap v $outer s {-1 -1 1 1} {expr {$v + $s * $e}}]
    }
    set xm [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
    set h [expr {$wm / 2.0}]
    pin $net $first [expr {$xm - $h}] [expr {[lindex $c 1] - $h}] [expr {$xm + $h}] [expr {[lindex $c 1] + $h}]
    return $outer
}
