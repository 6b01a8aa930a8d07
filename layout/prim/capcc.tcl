# Common-centroid MIM array
# lsl::capcc draws the kit's MIM capacitor as a common-centroid array inside one complete ring of dummy
# units. Every unit, dummy or not, has the same two stubs (top plate up, bottom plate down) across its
# row's two channels, and only the via onto its group's track differs. Tracks join on spines at the sides.

namespace eval lsl {}

proc lsl::capcc_defaults {} {
    return [dict create groups {CSP 2 CIP 9 CSN 2 CIN 9} rows 4 cols 6 \
        w [fact cap unit w] l [fact cap unit l]]
}

# Unit cells: the kit's capacitor from Magic's generator, wrapped once as a unit and once as a dummy.
proc lsl::capcc_units {name w l} {
    # Draw the unit and its dummy twin
    new_cell ${name}_capunit
    magic::gencell [fact cap generator] unit0 w $w l $l
    set dev [lindex [cellname list children ${name}_capunit] 0]
    new_cell ${name}_capdummy
    place $dev 0 0

    # Measure the plate and the top contact
    set bb [layer_bbox $dev [fact cap plate_layer]]
    set top [layer_bbox $dev [fact cap top_contact]]

    # Return positions relative to the unit's lower-left corner, which is where place puts it
    lassign $bb x0 y0 x1 y1
    return [dict create w [expr {$x1 - $x0}] h [expr {$y1 - $y0}] \
        top_x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0 - $x0}] top_y1 [expr {[lindex $top 3] - $y0}] \
        bot_x [expr {($x1 - $x0) / 2.0}]]
}

# Channel and pitch geometry, in um, shared by the unit and spine drawing.
proc lsl::capcc_geometry {unit groups rows cols} {
    set g [dict create unit $unit R [expr {$rows + 2}] C [expr {$cols + 2}]]

    # Edge every channel with dummy tracks: they shield each group's top tracks from bottom-plate metal.
    dict set g tracks [concat DUMMY [dict keys $groups] DUMMY]
    dict set g nets [concat DUMMY [dict keys $groups]]

    # Size both sides' tracks and spines
    foreach side {top bottom} {
        set route [fact cap ${side}_route]
        set stub [dict get $route stub]
        set track [dict get $route track]
        set w [landing $track $stub]
        dict set g $side [dict create stub $stub track $track w $w pitch [expr {$w + [space_beside $track $w]}] \
            spine_pitch [expr {$w + [space_beside $stub $w]}]]
    }

    # Stack the channels and the unit into a row pitch
    set n [llength [dict get $g tracks]]
    set gap [expr {max([fact cap unit_gap], [fact metal [dict get $g top track] space], [fact metal [dict get $g top stub] space])}]
    dict set g gap $gap
    dict set g hb [expr {$gap + $n * [dict get $g bottom pitch]}]
    dict set g px [expr {[dict get $unit w] + [fact cap unit_gap]}]
    dict set g py [snap [expr {[dict get $g hb] + [dict get $unit h] + $gap + $n * [dict get $g top pitch]}]]
    return $g
}

# Centre height of track t in row r's top or bottom channel.
proc lsl::capcc_track_y {g side r t} {
    set base [expr {$r * [dict get $g py] + [dict get $g gap] + ($t + 0.5) * [dict get $g $side pitch]}]
    if {$side eq "top"} { set base [expr {$base + [dict get $g hb] + [dict get $g unit h]}] }
    return $base
}

# One unit at row r, column c: the cell, its two full-length stubs and the vias onto its group's tracks.
proc lsl::capcc_unit {name g r c group} {
    set u [dict get $g unit]
    set x [expr {$c * [dict get $g px]}]
    set yu [expr {$r * [dict get $g py] + [dict get $g hb]}]
    place ${name}_[expr {$group eq "DUMMY" ? "capdummy" : "capunit"}] $x $yu
    set t [lsearch [dict get $g tracks] $group]
    set last [expr {[llength [dict get $g tracks]] - 1}]

    # Run the top stub up to the last track
    dict with g top {
        set xt [expr {$x + [dict get $u top_x]}]
        wire $stub $xt [expr {$yu + [dict get $u top_y1] - $w / 2.0}] $xt [capcc_track_y $g top $r $last] $w
        via $track $stub $xt [capcc_track_y $g top $r $t]
    }

    # Run the bottom stub down to the first track
    dict with g bottom {
        set xb [expr {$x + [dict get $u bot_x]}]
        wire $stub $xb [expr {$yu + $w / 2.0}] $xb [capcc_track_y $g bottom $r 0] $w
        via $track $stub $xb [capcc_track_y $g bottom $r $t]
    }
}

# Tracks of one net in every row, joined on its spine: top spines right of the array, bottom spines left,
# the dummy net's innermost. Returns the spine's top end {x y} on each side.
proc lsl::capcc_spine {g k} {
    set u [dict get $g unit]
    set net [lindex [dict get $g nets] $k]
    set tidx [lsearch -all [dict get $g tracks] $net]

    # Place the spines beside the array
    set xend [expr {([dict get $g C] - 1) * [dict get $g px]}]
    set xs(top) [expr {$xend + [dict get $u w] + [dict get $g gap] + ($k + 0.5) * [dict get $g top spine_pitch]}]
    set xs(bottom) [expr {-[dict get $g gap] - ($k + 0.5) * [dict get $g bottom spine_pitch]}]
    set from(top) [dict get $u top_x]
    set from(bottom) [expr {$xend + [dict get $u bot_x]}]

    # Draw the net's tracks and join them
    set ends {}
    foreach side {top bottom} {
        set ys {}
        dict with g $side {
            for {set r 0} {$r < [dict get $g R]} {incr r} {
                foreach t $tidx {
                    set y [capcc_track_y $g $side $r $t]
                    wire $track [expr {$from($side) - $w / 2.0}] $y $xs($side) $y $w
                    via $track $stub $xs($side) $y
                    lappend ys $y
                }
            }
            set ys [lsort -real $ys]
            wire $stub $xs($side) [lindex $ys 0] $xs($side) [lindex $ys end] $w
        }
        lappend ends $xs($side) [lindex $ys end] [lindex $ys 0]
    }
    return $ends
}

# Draw the array cell; returns a dict of ports: name -> {layer x y}.
proc lsl::capcc {name args} {
    set p [dict merge [capcc_defaults] $args]

    # Deal the groups and check the centroids
    set grid [common_centroid_grid [dict get $p groups] [dict get $p rows] [dict get $p cols]]
    check_common_centroid $grid
    set g [capcc_geometry [capcc_units $name [dict get $p w] [dict get $p l]] \
        [dict get $p groups] [dict get $p rows] [dict get $p cols]]

    # Draw the units, the outer ring as dummies
    new_cell $name
    set R [dict get $g R]
    set C [dict get $g C]
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set inner [expr {$r > 0 && $r < $R - 1 && $c > 0 && $c < $C - 1}]
            capcc_unit $name $g $r $c [expr {$inner ? [lindex $grid $r-1 $c-1] : "DUMMY"}]
        }
    }

    # Join every net on its spines
    set ports [dict create]
    set tl [dict get $g top stub]
    set bl [dict get $g bottom stub]
    set tw [dict get $g top w]
    foreach net [dict get $g nets] k [lsearch -all [dict get $g nets] *] {
        lassign [capcc_spine $g $k] xt yt ytlo xb yb yblo
        if {$net ne "DUMMY"} {
            dict set ports ${net}_TOP [list $tl $xt $yt]
            dict set ports ${net}_BOT [list $bl $xb $yb]
            continue
        }

        # Tie the dummy plates together under the array: never floating.
        set ys [expr {-[dict get $g gap] - $tw}]
        wire $tl $xt $ys $xt $ytlo $tw
        wire $bl $xb $ys $xb $yblo [dict get $g bottom w]
        wire $tl $xb $ys $xt $ys $tw
        via $bl $tl $xb $ys
        dict set ports DUM [list $tl $xb $ys]
    }

    # Pin the ports
    dict for {pname at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $pname $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ports
}
