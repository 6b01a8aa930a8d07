# Common-centroid MIM array
# lsl::capcc draws the kit's MIM capacitor as a common-centroid array inside one complete ring of dummy
# units, for a differential pair of sides (P and N). Rows are mirrored in pairs: two rows share each
# top-plate channel and each bottom-plate channel, and every unit's two stubs cross their whole channels.
# In the rows that share a top-plate channel one side takes the left half and the other the right half,
# turn about from one pair of rows to the next, so that each side's top-plate tracks in a channel run only
# over its own half, to the top-plate spines in a column at the array's middle. Grounded dummy tracks edge every top-plate channel, no bottom-plate metal enters it, and top-plate
# tracks run below the plate metal, sized to the via that lands on them. Bottom-plate tracks join on
# spines left of the array. Groups of one unit need lone 1: no grid of even rows and columns has a centre
# position, so each such unit sits next to the centre instead.

namespace eval lsl {}

proc lsl::capcc_defaults {} {
    return [dict create groups {CSP 2 CIP 10 CSN 2 CIN 10} sides {} rows 2 cols 12 \
        w [fact cap unit w] l [fact cap unit l] lone 0]
}

# The two sides' groups: given, or split by the names' last letter (P or N).
proc lsl::capcc_sides {groups sides} {
    if {$sides eq {}} {
        set sides [list {} {}]
        foreach name [dict keys $groups] {
            switch -- [string index $name end] {
                P { lset sides 0 end+1 $name }
                N { lset sides 1 end+1 $name }
                default { error "lsl::capcc: group $name ends in neither P nor N; give sides" }
            }
        }
    }
    if {[llength $sides] != 2 || [lsort [concat {*}$sides]] ne [lsort [dict keys $groups]]} {
        error "lsl::capcc: sides '$sides' do not split the groups [dict keys $groups] in two"
    }
    return $sides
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
        top_x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0 - $x0}] top_w [expr {[lindex $top 2] - [lindex $top 0]}] \
        top_y0 [expr {[lindex $top 1] - $y0}] top_y1 [expr {[lindex $top 3] - $y0}] \
        bot_x [expr {($x1 - $x0) / 2.0}]]
}

# Widths, pitches and clearances of one side's stubs, tracks and spines, in um.
proc lsl::capcc_route {unit side} {
    set route [fact cap ${side}_route]
    dict with route {}

    # Size the stub, runner, track and spine to the vias that land on them
    set sw [expr {max([fact metal $stub width], [stack_pad $stub $runner $stub], [stack_pad $runner $track $stub])}]
    set rw [expr {max([fact metal $runner width], [stack_pad $runner $track $runner])}]
    set tw [expr {max([fact metal $track width], [stack_pad $runner $track $track], [stack_pad $track $spine $track])}]
    set pw [expr {max([fact metal $spine width], [stack_pad $track $spine $spine])}]

    # Drop from the stub to the runner once clear of the plates
    set plate [fact cap plate_layer]
    set drop [expr {$stub eq $runner ? 0 : [fact cap unit_gap] + [stack_pad $stub $runner $plate] / 2.0}]

    # Keep the pads on the plate metal, and the far row's runner, clear of a row's plates and contacts
    set pad [expr {max([stack_pad $runner $track $plate], [stack_pad $track $spine $plate], $runner eq $plate ? $rw : 0)}]
    set inset [expr {$side eq "top" ? [dict get $unit top_y0] : 0}]
    set edge [expr {max([fact cap unit_gap] + $pad / 2.0, [space_beside $runner $rw] + $rw / 2.0 - $inset, \
        [fact metal $track space] + $tw / 2.0, $drop)}]

    # Offset the two rows' stubs so that they, their runners and the pads of two landings on one track pass
    # each other; a stub that drops to a runner stays near its own row and passes nothing
    set reach [expr {$rw + [space_beside $runner $rw]}]
    if {$stub eq $runner} { set reach [expr {max($reach, $sw + [space_beside $stub $sw])}] }
    foreach m [lrange [metal_range {*}[lsort -command metal_order_compare [list $stub $track]]] 1 end-1] {
        set p [expr {max([stack_pad $stub $runner $m], [stack_pad $runner $track $m])}]
        set reach [expr {max($reach, $p + [space_beside $m $p])}]
    }
    set offset [expr {$reach / 2.0}]

    # Spread the two rows' top-plate stubs to the contact's edges: side by side across the channel, a P
    # stub beside an N stub would couple the two summing nodes
    if {$side eq "top"} { set offset [expr {max($offset, ([dict get $unit top_w] - $sw) / 2.0)}] }
    set offset [expr {ceil($offset / [fact grid]) * [fact grid]}]
    return [dict create stub $stub runner $runner track $track spine $spine sw $sw rw $rw tw $tw pw $pw \
        drop $drop edge $edge offset $offset \
        pitch [expr {$tw + [space_beside $track $tw]}] \
        shield_pitch [expr {$tw + max([space_beside $track $tw], $side eq "top" ? [fact cap shield_space] : 0)}] \
        spine_pitch [expr {$pw + [space_beside $spine $pw]}]]
}

# Offsets of a channel's tracks from its first: a top-plate track keeps the kit's shield space from a
# dummy track and from the other side's tracks beside it, which keeps its coupling small.
proc lsl::capcc_offsets {g side tracks} {
    set offsets {}
    set y 0.0
    set last {}
    foreach net $tracks {
        set kind [expr {$net eq "DUMMY" ? 2 : [lsearch [lindex [dict get $g sides] 1] $net] >= 0}]
        if {$last ne {}} {
            set y [expr {$y + [dict get $g $side [expr {$kind != $last ? "shield_pitch" : "pitch"}]]}]
        }
        lappend offsets [snap $y]
        set last $kind
    }
    return $offsets
}

# Channel, row and column geometry of the array, in um.
proc lsl::capcc_geometry {unit groups sides rows cols} {
    set g [dict create unit $unit R [expr {$rows + 2}] C [expr {$cols + 2}] sides $sides]
    foreach side {top bottom} { dict set g $side [capcc_route $unit $side] }

    # Edge top-plate channels with dummy tracks
    dict set g tracks top [concat DUMMY {*}$sides DUMMY]
    dict set g tracks bottom [concat DUMMY [dict keys $groups] DUMMY]

    # Give every shared channel the taller of the two heights, so that rows sit at one pitch
    set height 0
    foreach side {top bottom} {
        set span [lindex [capcc_offsets $g $side [dict get $g tracks $side]] end]
        set height [expr {max($height, 2 * [dict get $g $side edge] + $span)}]
    }
    dict set g channel [snap [expr {ceil($height / [fact grid]) * [fact grid]}]]
    dict set g px [expr {[dict get $unit w] + [fact cap unit_gap]}]
    dict set g py [expr {[dict get $unit h] + [dict get $g channel]}]

    # Place the top-plate spines in a column at the middle: the P side's, the dummy, the N side's, the
    # dummy spine the shield space from its neighbours
    dict with g top {
        set x [expr {[fact cap unit_gap] + $pw / 2.0}]
        set last {}
        foreach net [concat [lindex $sides 0] DUMMY [lindex $sides 1]] {
            if {$last ne {}} {
                set shielded [expr {($net eq "DUMMY") != ($last eq "DUMMY")}]
                set x [expr {$x + $spine_pitch + ($shielded ? max(0, [fact cap shield_space] - [space_beside $spine $pw]) : 0)}]
            }
            dict set g spine_x top $net $x
            set last $net
        }
        set split [expr {ceil(($x + $pw / 2.0) / [fact grid]) * [fact grid]}]
    }
    dict set g split $split
    return $g
}

# Left edge of column c's plates: the right half sits past the spine column.
proc lsl::capcc_col_x {g c} {
    set x [expr {$c * [dict get $g px]}]
    if {$c >= [dict get $g C] / 2} { set x [expr {$x + [dict get $g split]}] }
    return $x
}

# Right edge of the left half's last plate: the spine column starts here.
proc lsl::capcc_middle {g} {
    return [expr {[capcc_col_x $g [expr {[dict get $g C] / 2 - 1}]] + [dict get $g unit w]}]
}

# Index of the side on the left half of row r (rows counted with the dummy rows): rows 2k and 2k + 1
# share a top-plate channel and one side's half, which turns about from one pair to the next.
proc lsl::capcc_left_side {r} {
    return [expr {($r / 2) % 2}]
}

# Bottom edge of row r's plates; row 0 sits above the outer bottom-plate channel.
proc lsl::capcc_row_y {g r} {
    return [expr {[dict get $g bottom edge] + $r * [dict get $g py]}]
}

# Channels beside row r, as {side y_start direction tracks offsets}: a row with an even index has its
# bottom-plate channel below it and its top-plate channel above it, an odd row the other way round. y_start
# is the centre of the track nearest the row, and direction is +1 upwards. A channel beyond the first or
# last row serves only dummy units and holds one dummy track. offsets run from the track nearest the row.
proc lsl::capcc_channels {g r} {
    set y0 [capcc_row_y $g $r]
    set y1 [expr {$y0 + [dict get $g unit h]}]
    set odd [expr {$r % 2}]
    set result {}
    foreach side {top bottom} {
        set up [expr {($side eq "top") != $odd}]
        set outer [expr {$up ? $r == [dict get $g R] - 1 : $r == 0}]
        set tracks [expr {$outer ? "DUMMY" : [dict get $g tracks $side]}]
        set offsets [capcc_offsets $g $side $tracks]
        set span [lindex $offsets end]

        # Centre the tracks in the shared channel
        set margin [expr {$outer ? [dict get $g $side edge] : ([dict get $g channel] - $span) / 2.0}]
        set dir [expr {$up ? 1 : -1}]
        set start [expr {$up ? $y1 + $margin : $y0 - $margin}]

        # Order tracks from the lower row upwards in both rows of a pair
        if {!$up} {
            set tracks [lreverse $tracks]
            set offsets [lmap o [lreverse $offsets] {expr {$span - $o}}]
        }
        lappend result $side $start $dir $tracks $offsets
    }
    return $result
}

# Key of the landings on one track.
proc lsl::capcc_land_key {side net y} {
    return [format "%s %s %.4f" $side $net $y]
}

# One unit at row r, column c: the cell, its two stubs across their channels and the vias onto its
# group's tracks.
proc lsl::capcc_unit {name g r c group} {
    variable capcc_lands
    set u [dict get $g unit]
    set x [capcc_col_x $g $c]
    set yu [capcc_row_y $g $r]
    place ${name}_[expr {$group eq "DUMMY" ? "capdummy" : "capunit"}] $x $yu
    set sign [expr {$r % 2 ? 1 : -1}]

    foreach {side start dir tracks offsets} [capcc_channels $g $r] {
        dict with g $side {
            # Start each stub on the plate's contact or edge facing its channel
            if {$side eq "top"} {
                set xs [expr {$x + [dict get $u top_x] + $sign * $offset}]
                set from [expr {$yu + ($dir > 0 ? [dict get $u top_y1] - $sw / 2.0 : [dict get $u top_y0] + $sw / 2.0)}]
            } else {
                set xs [expr {$x + [dict get $u bot_x] + $sign * $offset}]
                set from [expr {$yu + ($dir > 0 ? [dict get $u h] - $sw / 2.0 : $sw / 2.0)}]
            }

            # Run the stub, then its runner, across the whole channel
            set last [expr {$start + $dir * [lindex $offsets end]}]
            if {$stub eq $runner} {
                wire $stub $xs $from $xs $last $sw
            } else {
                set yd [expr {($dir > 0 ? $yu + [dict get $u h] : $yu) + $dir * $drop}]
                wire $stub $xs $from $xs $yd $sw
                via_stack $stub $runner $xs $yd 1
                wire $runner $xs $yd $xs $last $rw
            }

            # Land it on its group's track
            set yt [expr {$start + $dir * [lindex $offsets [lsearch $tracks $group]]}]
            via_stack $runner $track $xs $yt 1
            dict lappend capcc_lands [capcc_land_key $side $group $yt] $xs
        }
    }
}

# Every track of one side, as {name y}: each shared channel once, from its lower row.
proc lsl::capcc_tracks {g side} {
    set found {}
    for {set r 0} {$r < [dict get $g R]} {incr r} {
        foreach {s start dir tracks offsets} [capcc_channels $g $r] {
            if {$s ne $side || ($dir < 0 && $r > 0)} continue
            foreach name $tracks offset $offsets {
                lappend found $name [expr {$start + $dir * $offset}]
            }
        }
    }
    return $found
}

# x extent of a side's stubs over the whole array, outer edges.
proc lsl::capcc_reach {g side} {
    set u [dict get $g unit]
    set at [dict get $u [expr {$side eq "top" ? "top_x" : "bot_x"}]]
    dict with g $side {
        set half [expr {$offset + max($sw, $rw) / 2.0}]
    }
    return [list [expr {$at - $half}] [expr {[capcc_col_x $g [expr {[dict get $g C] - 1}]] + $at + $half}]]
}

# A spine through the given track heights, at least the metal's minimum area long.
proc lsl::capcc_spine {layer x ys width} {
    set ys [lsort -real $ys]
    set grow [expr {max(0, [fact metal $layer area] / $width - $width - ([lindex $ys end] - [lindex $ys 0])) / 2.0 + [fact grid]}]
    wire $layer $x [expr {[lindex $ys 0] - $grow}] $x [expr {[lindex $ys end] + $grow}] $width
    return [list $x [lindex $ys 0] [lindex $ys end]]
}

# Top-plate tracks joined on the middle column's spines: a group's track in a channel runs from its
# furthest landing to its spine, a dummy track across the whole array. Returns net -> {x y_low y_high}.
proc lsl::capcc_top_spines {g} {
    variable capcc_lands
    lassign [capcc_reach $g top] xl xr
    set ends [dict create]
    dict with g top {
        dict for {net xs} [dict get $g spine_x top] {
            set xs [expr {[capcc_middle $g] + $xs}]
            set ys {}
            foreach {name y} [capcc_tracks $g top] {
                # Take the dummy tracks whole, and each group's track where the group lands
                if {$name ne $net} continue
                set key [capcc_land_key top $net $y]
                if {$net eq "DUMMY"} {
                    wire $track $xl $y $xr $y $tw
                } elseif {[dict exists $capcc_lands $key]} {
                    set lands [lsort -real [dict get $capcc_lands $key]]
                    set far [expr {[lindex $lands 0] < $xs ? [lindex $lands 0] - $sw / 2.0 : [lindex $lands end] + $sw / 2.0}]
                    wire $track $far $y $xs $y $tw
                } else {
                    continue
                }
                via_stack $track $spine $xs $y 1
                lappend ys $y
            }
            dict set ends $net [capcc_spine $spine $xs $ys $pw]
        }
    }
    return $ends
}

# Bottom-plate tracks joined on spines left of the array, the dummy's innermost: a group's track in a
# channel runs from its furthest landing, a dummy track across the whole array.
proc lsl::capcc_bottom_spines {g} {
    variable capcc_lands
    lassign [capcc_reach $g bottom] xl xr
    set ends [dict create]
    set k 0
    dict with g bottom {
        foreach net [concat DUMMY [dict keys [dict get $g groups]]] {
            set xs [expr {-$edge - ($k + 0.5) * $spine_pitch}]
            set ys {}
            foreach {name y} [capcc_tracks $g bottom] {
                if {$name ne $net} continue
                set key [capcc_land_key bottom $net $y]
                if {$net eq "DUMMY"} {
                    set far $xr
                } elseif {[dict exists $capcc_lands $key]} {
                    set far [expr {[lindex [lsort -real [dict get $capcc_lands $key]] end] + $sw / 2.0}]
                } else {
                    continue
                }
                wire $track $far $y $xs $y $tw
                via_stack $track $spine $xs $y 1
                lappend ys $y
            }
            dict set ends $net [capcc_spine $spine $xs $ys $pw]
            incr k
        }
    }
    return $ends
}

# Draw the array cell; returns a dict of ports: name -> {layer x y}.
proc lsl::capcc {name args} {
    set p [dict merge [capcc_defaults] $args]
    set groups [dict get $p groups]
    set sides [capcc_sides $groups [dict get $p sides]]
    set rows [dict get $p rows]
    set cols [dict get $p cols]
    if {[llength [lindex $sides 0]] != [llength [lindex $sides 1]]} {
        error "lsl::capcc: sides '$sides' hold different numbers of groups"
    }

    # Demand 2, 6, 10, ... rows: only then does each side's half map onto itself through the centre
    if {$rows % 4 != 2} { error "lsl::capcc: $rows rows; the sides' halves need 2, 6, 10, ... rows" }

    # Deal each side's groups on its halves and check the centroids
    set lefts [lmap r [lsearch -all [lrepeat $rows x] x] {capcc_left_side [expr {$r + 1}]}]
    set grid [common_centroid_sides $sides $groups $rows $cols $lefts]
    check_common_centroid $grid [dict get $p lone]
    set g [capcc_geometry [capcc_units $name [dict get $p w] [dict get $p l]] $groups $sides $rows $cols]
    dict set g groups $groups

    # Draw the units, the outer ring as dummies, noting where each lands on its tracks
    variable capcc_lands [dict create]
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
    set top [capcc_top_spines $g]
    set bottom [capcc_bottom_spines $g]
    set ports [dict create]
    foreach net [dict keys $groups] {
        lassign [dict get $top $net] x - y
        dict set ports ${net}_TOP [list [dict get $g top spine] $x $y]
        lassign [dict get $bottom $net] x - y
        dict set ports ${net}_BOT [list [dict get $g bottom spine] $x $y]
    }

    # Tie the dummy plates together along the lowest dummy track: never floating
    lassign [dict get $top DUMMY] xt ytlo
    set low [lindex [capcc_tracks $g bottom] 1]
    wire [dict get $g top spine] $xt $low $xt $ytlo [dict get $g top pw]
    via_stack [dict get $g bottom track] [dict get $g top spine] $xt $low 1
    dict set ports DUM [list [dict get $g bottom track] [expr {[lindex [dict get $bottom DUMMY] 0] + [dict get $g bottom edge]}] $low]

    # Pin the ports
    dict for {pname at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $pname $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ports
}
