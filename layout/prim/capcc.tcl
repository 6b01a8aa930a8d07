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

# The common-centroid rule: every group (spare cells aside) within half a pitch of the centre.
proc lsl::capcc_check {grid} {
    dict for {g d} [capcc_centroids $grid] {
        if {$g eq "DUMMY"} continue
        lassign $d dx dy
        if {abs($dx) > 0.5 || abs($dy) > 0.5} {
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

# Draw the array cell; returns a dict of ports: name -> {layer x y}.
proc lsl::capcc {name args} {
    set p [dict merge [capcc_defaults] $args]
    dict with p {}
    set grid [capcc_assign $groups $rows $cols]
    capcc_check $grid
    set unit [capcc_units $name $w $l]
    set nets [concat DUMMY [dict keys $groups]]
    set T [llength $nets]

    lassign [dict get [fact cap top_route] stub] tstub
    lassign [dict get [fact cap top_route] track] ttrack
    lassign [dict get [fact cap bottom_route] stub] bstub
    lassign [dict get [fact cap bottom_route] track] btrack
    set plate [fact cap plate_layer]
    set tw [landing $ttrack $tstub]
    set bw [landing $btrack $bstub]
    set tpitch [expr {$tw + [fact metal $ttrack space]}]
    set bpitch [expr {$bw + [fact metal $btrack space]}]
    set gap [expr {max([fact cap unit_gap], [fact metal $ttrack space], [fact metal $tstub space])}]
    set hb [expr {$gap + $T * $bpitch}]
    set ht [expr {$gap + $T * $tpitch}]
    set uw [dict get $unit w]
    set uh [dict get $unit h]
    set px [expr {$uw + [fact cap unit_gap]}]
    set py [snap [expr {$hb + $uh + $ht}]]
    set R [expr {$rows + 2}]
    set C [expr {$cols + 2}]

    new_cell $name
    # Units, stubs and vias, row by row; the outer ring is all dummies.
    for {set r 0} {$r < $R} {incr r} {
        set yb [expr {$r * $py}]
        set yu [expr {$yb + $hb}]
        set yt [expr {$yu + $uh + $gap}]
        for {set c 0} {$c < $C} {incr c} {
            set x [expr {$c * $px}]
            set inner [expr {$r > 0 && $r < $R - 1 && $c > 0 && $c < $C - 1}]
            set g [expr {$inner ? [lindex $grid [expr {$r - 1}] [expr {$c - 1}]] : "DUMMY"}]
            place ${name}_[expr {$g eq "DUMMY" ? "capdummy" : "capunit"}] $x $yu
            set k [lsearch $nets $g]
            set xt [expr {$x + [dict get $unit top_x]}]
            wire $tstub $xt [expr {$yu + [dict get $unit top_y1] - $tw / 2.0}] $xt [expr {$yt + ($T - 0.5) * $tpitch}] $tw
            via $ttrack $tstub $xt [expr {$yt + ($k + 0.5) * $tpitch}]
            set xb [expr {$x + [dict get $unit bot_x]}]
            wire $bstub $xb [expr {$yu + $bw / 2.0}] $xb [expr {$yb + $gap + 0.5 * $bpitch}] $bw
            via $btrack $bstub $xb [expr {$yb + $gap + ($T - $k - 0.5) * $bpitch}]
        }
    }
    # Spines: top on the right, bottom on the left, the dummy net innermost on both sides.
    set xl [expr {-$gap}]
    set xr [expr {($C - 1) * $px + $uw + $gap}]
    set ports [dict create]
    for {set k 0} {$k < $T} {incr k} {
        set net [lindex $nets $k]
        set ytrk {}
        set ybtr {}
        for {set r 0} {$r < $R} {incr r} {
            lappend ytrk [expr {$r * $py + $hb + $uh + $gap + ($k + 0.5) * $tpitch}]
            lappend ybtr [expr {$r * $py + $gap + ($T - $k - 0.5) * $bpitch}]
        }
        set xs [expr {$xr + ($k + 0.5) * ($tw + [fact metal $tstub space])}]
        set xb [expr {$xl - ($k + 0.5) * ($bw + [fact metal $bstub space])}]
        foreach y $ytrk {
            wire $ttrack [expr {[dict get $unit top_x] - $tw / 2.0}] $y $xs $y $tw
            via $ttrack $tstub $xs $y
        }
        foreach y $ybtr {
            wire $btrack $xb $y [expr {($C - 1) * $px + [dict get $unit bot_x] + $bw / 2.0}] $y $bw
            via $btrack $bstub $xb $y
        }
        set ylo [lindex $ytrk 0]
        if {$net eq "DUMMY"} { set ylo [expr {-$gap - $tw}] }
        wire $tstub $xs $ylo $xs [lindex $ytrk end] $tw
        wire $bstub $xb [expr {$net eq "DUMMY" ? -$gap - $tw : [lindex $ybtr 0]}] $xb [lindex $ybtr end] $bw
        if {$net eq "DUMMY"} {
            # Dummy plates, top and bottom, tied together under the array: never floating.
            set ys [expr {-$gap - $tw}]
            wire $tstub $xb $ys $xs $ys $tw
            via $bstub $tstub $xb $ys
            dict set ports DUM [list $tstub $xb $ys]
            continue
        }
        set yt [lindex $ytrk end]
        set yb [lindex $ybtr end]
        pin ${net}_TOP $tstub [expr {$xs - $tw / 2}] [expr {$yt - $tw / 2}] [expr {$xs + $tw / 2}] [expr {$yt + $tw / 2}]
        pin ${net}_BOT $bstub [expr {$xb - $bw / 2}] [expr {$yb - $bw / 2}] [expr {$xb + $bw / 2}] [expr {$yb + $bw / 2}]
        dict set ports ${net}_TOP [list $tstub $xs $yt]
        dict set ports ${net}_BOT [list $bstub $xb $yb]
    }
    set d [dict get $ports DUM]
    pin DUM [lindex $d 0] [expr {[lindex $d 1] - $tw / 2}] [expr {[lindex $d 2] - $tw / 2}] \
        [expr {[lindex $d 1] + $tw / 2}] [expr {[lindex $d 2] + $tw / 2}]
    return $ports
}
