# Common-centroid dealing
# Deals groups of units onto a grid in pairs mirrored through its centre, so that every group with an even
# count has its centroid on the centre. lsl::capcc deals its capacitor array here and lsl::mirror its row.
# Plain Tcl: it needs neither Magic nor a kit.

namespace eval lsl {}

# Pairs of grid positions (r*cols+c) mirrored through the centre, innermost first, and the centre
# position if the grid has one.
proc lsl::symmetric_pairs {rows cols} {
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    set pairs {}
    set centre {}

    # Pair each position with its mirror image
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set p [expr {$r * $cols + $c}]
            set m [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            if {$p == $m} { set centre $p } elseif {$p < $m} {
                lappend pairs [list [expr {($r - $cr) ** 2 + ($c - $cc) ** 2}] $p $m]
            }
        }
    }

    # Sort by distance from the centre, ties by position
    set pairs [lmap e [lsort -real -index 0 [lsort -integer -index 1 $pairs]] {lrange $e 1 2}]
    return [list $pairs $centre]
}

# Deal groups onto pairs of positions (innermost first) and a centre position, if any: odd groups share
# the centre and the innermost pairs, spare positions (DUMMY) go outermost, and the rest is dealt pair by
# pair to the group furthest behind its share, which spreads every group evenly from the centre outwards.
# Returns position -> group.
proc lsl::deal_pairs {groups pairs centre} {
    # Check the counts
    set total 0
    dict for {g n} $groups {
        if {![string is integer -strict $n] || $n < 1} { error "lsl::common_centroid_grid: group $g count '$n'" }
        incr total $n
    }
    set spare [expr {2 * [llength $pairs] + [llength $centre] - $total}]
    if {$spare < 0} { error "lsl::common_centroid_grid: $total units do not fit [expr {2 * [llength $pairs] + [llength $centre]}] positions" }
    if {$spare > 0} { dict set groups DUMMY $spare }
    set need $groups
    set cell [dict create]

    # Give the centre and the innermost pairs to odd groups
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

    # Put spare positions on the outermost pairs
    if {[dict exists $need DUMMY]} {
        set k [expr {[dict get $need DUMMY] / 2}]
        foreach pair [lrange $pairs end-[expr {$k - 1}] end] {
            foreach p $pair { dict set cell $p DUMMY }
        }
        if {$k > 0} { set pairs [lrange $pairs 0 end-$k] }
        dict set need DUMMY 0
    }

    # Deal the rest to the group furthest behind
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
    return $cell
}

# Read a position -> group dict out as a list of rows.
proc lsl::grid_rows {cell rows cols} {
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} { lappend row [dict get $cell [expr {$r * $cols + $c}]] }
        lappend grid $row
    }
    return $grid
}

# The group name at every grid position, as a list of rows, every group dealt over the whole grid.
proc lsl::common_centroid_grid {groups rows cols} {
    lassign [symmetric_pairs $rows $cols] pairs centre
    return [grid_rows [deal_pairs $groups $pairs $centre] $rows $cols]
}

# The same for a differential array: in each row one side's groups take the left half and the other
# side's the right half (lefts: the index of the side on the left, one for each row), each side dealt on
# its own half. The mirror image of a position through the centre must stay on its side, so that every
# group is still common-centroid: row r's left side must be the other one in the mirrored row.
proc lsl::common_centroid_sides {sides groups rows cols lefts} {
    if {$cols % 2} { error "lsl::common_centroid_sides: $cols columns cannot be halved" }
    if {[llength $lefts] != $rows} { error "lsl::common_centroid_sides: [llength $lefts] left sides for $rows rows" }
    for {set r 0} {$r < $rows} {incr r} {
        if {[lindex $lefts $r] == [lindex $lefts end-$r]} {
            error "lsl::common_centroid_sides: rows $r and [expr {$rows - 1 - $r}] are images through the centre but put one side on the left in both"
        }
    }
    lassign [symmetric_pairs $rows $cols] pairs
    set cell [dict create]
    foreach names $sides index {0 1} {
        # Take the pairs on this side's halves
        set mine [lmap pair $pairs {
            set p [lindex $pair 0]
            set left [expr {$p % $cols < $cols / 2}]
            expr {([lindex $lefts [expr {$p / $cols}]] == $index) == $left ? $pair : [continue]}
        }]

        # Deal this side's groups on them
        set side_groups [dict create]
        foreach name $names { dict set side_groups $name [dict get $groups $name] }
        set cell [dict merge $cell [deal_pairs $side_groups $mine {}]]
    }
    return [grid_rows $cell $rows $cols]
}

# Each group's centroid offset from the grid's centre, in pitches {dx dy}.
proc lsl::group_centroids {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]

    # Collect each group's offsets
    set sum [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set g [lindex $grid $r $c]
            dict lappend sum $g [list [expr {$c - ($cols - 1) / 2.0}] [expr {$r - ($rows - 1) / 2.0}]]
        }
    }

    # Average them
    return [dict map {g pts} $sum {
        set n [llength $pts]
        list [expr {[tcl::mathop::+ 0 {*}[lmap p $pts {lindex $p 0}]] / $n}] \
             [expr {[tcl::mathop::+ 0 {*}[lmap p $pts {lindex $p 1}]] / $n}]
    }]
}

# The common-centroid rule: every group but the spare positions has its centroid within half a pitch
# of the centre, counted in pitches of each axis; an error names the first group past it. With lone 1, a
# group of one unit passes on a position next to the centre instead (at most half a pitch off on each
# axis): a grid of even rows and columns has no centre position, so that is as near as one unit comes.
proc lsl::check_common_centroid {grid {lone 0}} {
    set counts [dict create]
    foreach row $grid { foreach g $row { dict incr counts $g } }
    dict for {g d} [group_centroids $grid] {
        if {$g eq "DUMMY"} continue
        lassign $d dx dy
        if {$lone && [dict get $counts $g] == 1 && abs($dx) <= 0.5 && abs($dy) <= 0.5} continue
        if {hypot($dx, $dy) > 0.5} {
            error "lsl::check_common_centroid: group $g centroid off centre by ($dx, $dy) pitches"
        }
    }
}
