# One transistor
# lsl::device places one transistor from the kit's own Magic generator and finds its terminals on first
# metal. Every pad it returns is at least the metal's minimum width and area.

namespace eval lsl {}

# Rectangles (um) of one Magic type in the edit cell, read back from the cell as Magic saves it.
proc lsl::mag_rects {cell type} {
    set dir [file join [pwd] build tmp mag]
    file mkdir $dir

    # Save from inside the folder: the cell's name stays a plain name.
    set old [pwd]
    cd $dir
    save $cell
    cd $old
    set f [open [file join $dir $cell.mag]]
    set text [read $f]
    close $f

    # Scale by magscale: a saved file counts in lambda times its magscale ratio.
    set a 1
    set b 1
    regexp {\nmagscale (\d+) (\d+)} $text -> a b
    set unit [expr {[magic::l2u 1] * $a / double($b)}]

    # Collect the type's rect lines
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> t]} { set inside [expr {$t eq $type}]; continue }
        if {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $unit}}]
        }
    }
    return $rects
}

# Merge rectangles closer than gap into their bounding boxes: a generator's pad can be drawn in pieces
# around its contacts (which the saved file lists under the contact's own type), and is one pad.
proc lsl::merge_touching {rects {gap 0.0}} {
    set out {}
    foreach r $rects {
        # Grow r until it meets nothing more
        set merged 1
        while {$merged} {
            set merged 0
            set keep {}
            foreach o $out {
                lassign $r a0 b0 a1 b1
                lassign $o c0 d0 c1 d1
                if {$a0 < $c1 + $gap && $c0 < $a1 + $gap && $b0 < $d1 + $gap && $d0 < $b1 + $gap} {
                    set r [list [expr {min($a0,$c0)}] [expr {min($b0,$d0)}] [expr {max($a1,$c1)}] [expr {max($b1,$d1)}]]
                    set merged 1
                } else { lappend keep $o }
            }
            set out $keep
        }
        lappend out $r
    }
    return $out
}

# A generator's pad below the first metal's minimum area, stretched away from the device's centre
# line yc and painted; returns the pad as drawn.
proc lsl::legal_pad {pad yc} {
    set m [dict get [fact tap_metal] first_metal]
    lassign $pad x0 y0 x1 y1

    # Widen to the minimum width
    set grow [expr {max(0.0, [fact metal $m width] - ($x1 - $x0)) / 2.0}]
    set x0 [expr {$x0 - $grow}]
    set x1 [expr {$x1 + $grow}]

    # Lengthen to the minimum area, away from the centre line
    set short [expr {[fact metal $m area] / ($x1 - $x0) - ($y1 - $y0)}]
    if {$short <= 0 && $grow == 0} { return $pad }
    set short [expr {max($short, 0.0)}]
    if {($y0 + $y1) / 2.0 > $yc} { set y1 [expr {$y1 + $short}] } else { set y0 [expr {$y0 - $short}] }
    rect $m $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# Lengthen a pad below its metal's minimum area equally at both ends of its longer side and paint it: a
# generator's vias on a narrow finger's source and drain leave too little metal there.
proc lsl::legal_area {metal x0 y0 x1 y1} {
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    set area [fact metal $metal area]
    if {$w * $h >= $area} return

    # Round the growth up to the grid, so that snapping keeps the area
    set g [fact grid]
    set long [expr {max($w, $h)}]
    set grow [expr {ceil(($area / min($w, $h) - $long) / 2.0 / $g - 1e-9) * $g}]
    if {$h >= $w} {
        rect $metal $x0 [expr {$y0 - $grow}] $x1 [expr {$y1 + $grow}]
    } else {
        rect $metal [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1
    }
}

# Place a one-finger transistor (kind nfet or pfet) at the box's lower-left corner; returns its
# terminals {S box D box G box} on first metal, in the parent's um: S leftmost, D rightmost, G topmost.
proc lsl::device {kind name x y args} {
    set k [fact $kind]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    set parent $lsl::here

    # Generate the device: its lower-left corner goes to the box.
    magic::gencell [dict get $k generator] $name {*}[dict get $k params] {*}$args
    set def [lindex [cellname list children $parent] end]

    # Read its first-metal pads back
    set m1 [dict get [fact tap_metal] first_metal]
    set pads [merge_touching [inside $def {mag_rects $def [fact mag_type $m1]}] [fact metal $m1 space]]

    # Move the pads to where the device sits
    set bb [cell_bbox $def]
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    set pads [lmap p $pads {list [expr {[lindex $p 0] + $dx}] [expr {[lindex $p 1] + $dy}] [expr {[lindex $p 2] + $dx}] [expr {[lindex $p 3] + $dy}]}]
    set pads [lmap p $pads {legal_pad $p [expr {$y + ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]}]

    # Grow the generator's pads one metal up to that metal's area
    set m2 [metal_above $m1]
    set via [dict get [fact via [list $m1 $m2]] type]
    set upper [inside $def {concat [mag_rects $def [fact mag_type $m2]] [mag_rects $def $via]}]
    foreach p [merge_touching $upper [fact metal $m2 space]] {
        legal_area $m2 [expr {[lindex $p 0] + $dx}] [expr {[lindex $p 1] + $dy}] \
            [expr {[lindex $p 2] + $dx}] [expr {[lindex $p 3] + $dy}]
    }

    # Name the terminals by position
    set byx [lsort -real -index 0 $pads]
    set byy [lsort -real -index 3 $pads]
    return [dict create S [lindex $byx 0] D [lindex $byx end] G [lindex $byy end]]
}
