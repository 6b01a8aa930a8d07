# lsl::capcc — common-centroid MIM capacitor array with one complete ring of dummy units.
# Every unit, dummy or not, has the same two stubs (top plate up, bottom plate down) crossing its row's
# two channels; only the via that meets its group's track differs. Tracks join on spines at the sides.

namespace eval lsl {}

proc lsl::capcc_defaults {} {
    return [dict create groups {CSP 2 CIP 9 CSN 2 CIN 9} rows 4 cols 6 \
        w [fact cap unit w] l [fact cap unit l]]
}

# Mirror pairs of an inner grid (positions r*cols+c), innermost first, and the centre cell if there is one.
proc lsl::capcc_pairs {rows cols} {
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set p [expr {$r * $cols + $c}]
            set m [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            if {$p == $m} { set centre $p } elseif {$p < $m} {
                lappend pairs [list [expr {($r - $cr) ** 2 + ($c - $cc) ** 2}] $p $m]
            }
        }
    }
    set pairs [lmap e [lsort -real -index 0 [lsort -integer -index 1 $pairs]] {lrange $e 1 2}]
    return [list $pairs $centre]
}

# Group name for every inner position: odd groups share the innermost cells, spare cells (DUMMY) go
# outermost, the rest is dealt pair by pair to the group furthest behind its share (even spread).
proc lsl::capcc_assign {groups rows cols} {
    set total 0
    dict for {g n} $groups {
        if {![string is integer -strict $n] || $n < 1} { error "lsl::capcc: group $g count '$n'" }
        incr total $n
    }
    set spare [expr {$rows * $cols - $total}]
    if {$spare < 0} { error "lsl::capcc: $total units do not fit $rows x $cols" }
    if {$spare > 0} { dict set groups DUMMY $spare }
    lassign [capcc_pairs $rows $cols] pairs centre
    set need $groups
    set cell [dict create]
    set odd [lmap {g n} $groups {expr {$n % 2 ? $g : [continue]}}]
    if {$centre ne {}} {
        set g [lindex $odd 0]
        dict set cell $centre $g
        dict incr need $g -1
        set odd [lrange $odd 1 end]
    }
    foreach {ga gb} $odd {
        set pairs [lassign $pairs pair]
        dict set cell [lindex $pair 0] $ga
        dict set cell [lindex $pair 1] $gb
        dict incr need $ga -1
        dict incr need $gb -1
    }
    if {[dict exists $need DUMMY]} {
        set k [expr {[dict get $need DUMMY] / 2}]
        foreach pair [lrange $pairs end-[expr {$k - 1}] end] {
            foreach p $pair { dict set cell $p DUMMY }
        }
        if {$k > 0} { set pairs [lrange $pairs 0 end-$k] }
        dict set need DUMMY 0
    }
    set share [dict map {g n} $need {expr {$n / 2}}]
    set got [dict map {g n} $need {expr 0}]
    set npairs [llength $pairs]
    set i 0
    foreach pair $pairs {
        incr i
        set best {}
        dict for {g s} $share {
            if {[dict get $got $g] >= $s} continue
            set behind [expr {double($s) * $i / $npairs - [dict get $got $g]}]
            if {$best eq {} || $behind > $bestv + 1e-9} { set best $g; set bestv $behind }
        }
        dict incr got $best
        foreach p $pair { dict set cell $p $best }
    }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} { lappend row [dict get $cell [expr {$r * $cols + $c}]] }
        lappend grid $row
    }
    return $grid
}

# Each group's centroid offset from the array centre, in pitches {dx dy}.
proc lsl::capcc_centroids {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set sum [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set g [lindex $grid $r $c]
            dict lappend sum $g [list [expr {$c - ($cols - 1) / 2.0}] [expr {$r - ($rows - 1) / 2.0}]]
        }
    }
    return [dict map {g pts} $sum {
        set n [llength $pts]
        list [expr {[tcl::mathop::+ 0 {*}[lmap p $pts {lindex $p 0}]] / $n}] \
             [expr {[tcl::mathop::+ 0 {*}[lmap p $pts {lindex $p 1}]] / $n}]
    }]
}

# The common-centroid rule: every group (spare cells aside) within half a pitch of the centre, counted
# in pitches of each axis.
proc lsl::capcc_check {grid} {
    dict for {g d} [capcc_centroids $grid] {
        if {$g eq "DUMMY"} continue
        lassign $d dx dy
        if {hypot($dx, $dy) > 0.5} {
            error "lsl::capcc: group $g centroid off centre by ($dx, $dy) pitches"
        }
    }
}

# Unit cells: the kit's capacitor from Magic's generator, wrapped once as a unit and once as a dummy.
proc lsl::capcc_units {name w l} {
    new_cell ${name}_capunit
    magic::gencell [fact cap generator] unit0 w $w l $l
    set dev [lindex [cellname list children ${name}_capunit] 0]
    new_cell ${name}_capdummy
    place $dev 0 0
    set bb [layer_bbox $dev [fact cap plate_layer]]
    set top [layer_bbox $dev [fact cap top_contact]]
    # Positions relative to the unit's lower-left corner, which is where place puts it.
    lassign $bb x0 y0 x1 y1
    return [dict create w [expr {$x1 - $x0}] h [expr {$y1 - $y0}] \
        top_x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0 - $x0}] top_y1 [expr {[lindex $top 3] - $y0}] \
        bot_x [expr {($x1 - $x0) / 2.0}]]
}

# Channel and pitch geometry, in um, shared by the unit and spine drawing.
proc lsl::capcc_geometry {unit groups rows cols} {
    set g [dict create unit $unit R [expr {$rows + 2}] C [expr {$cols + 2}]]
    # A dummy track at each edge of every channel shields each group's top tracks from bottom-plate metal.
    dict set g tracks [concat DUMMY [dict keys $groups] DUMMY]
    dict set g nets [concat DUMMY [dict keys $groups]]
    foreach side {top bottom} {
        set route [fact cap ${side}_route]
        set stub [dict get $route stub]
        set track [dict get $route track]
        set w [landing $track $stub]
        dict set g $side [dict create stub $stub track $track w $w pitch [expr {$w + [fact metal $track space]}] \
            spine_pitch [expr {$w + [fact metal $stub space]}]]
    }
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
    dict with g top {
        set xt [expr {$x + [dict get $u top_x]}]
        wire $stub $xt [expr {$yu + [dict get $u top_y1] - $w / 2.0}] $xt [capcc_track_y $g top $r $last] $w
        via $track $stub $xt [capcc_track_y $g top $r $t]
    }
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
    set xend [expr {([dict get $g C] - 1) * [dict get $g px]}]
    set xs(top) [expr {$xend + [dict get $u w] + [dict get $g gap] + ($k + 0.5) * [dict get $g top spine_pitch]}]
    set xs(bottom) [expr {-[dict get $g gap] - ($k + 0.5) * [dict get $g bottom spine_pitch]}]
    set from(top) [dict get $u top_x]
    set from(bottom) [expr {$xend + [dict get $u bot_x]}]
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
    set grid [capcc_assign [dict get $p groups] [dict get $p rows] [dict get $p cols]]
    capcc_check $grid
    set g [capcc_geometry [capcc_units $name [dict get $p w] [dict get $p l]] \
        [dict get $p groups] [dict get $p rows] [dict get $p cols]]
    new_cell $name
    set R [dict get $g R]
    set C [dict get $g C]
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set inner [expr {$r > 0 && $r < $R - 1 && $c > 0 && $c < $C - 1}]
            capcc_unit $name $g $r $c [expr {$inner ? [lindex $grid $r-1 $c-1] : "DUMMY"}]
        }
    }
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
        # Dummy plates, top and bottom, tied together under the array: never floating.
        set ys [expr {-[dict get $g gap] - $tw}]
        wire $tl $xt $ys $xt $ytlo $tw
        wire $bl $xb $ys $xb $yblo [dict get $g bottom w]
        wire $tl $xb $ys $xt $ys $tw
        via $bl $tl $xb $ys
        dict set ports DUM [list $tl $xb $ys]
    }
    dict for {pname at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $pname $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ports
}
