# Switched-capacitor CMFB
# lsl::cmfb_sc draws the OTA's switched-capacitor common-mode feedback: the sensing units CCP and CCN from
# the outputs to VCMFB and the sampling units CSP and CSN in one lsl::capcc array inside its own p-tap ring,
# top plates on the sensitive side, and the eight switches as one lsl::tgate bank in an nfet and a pfet ring
# to its right. Each net between them runs on one level of a band above the array, inside the array's
# ring, over the bank to the column where the bank joins it; the clock nets leave the bank on its right,
# and the two VSS rings are strapped on first metal.

namespace eval lsl {}

# The switches as {A B CLK CLKB}: phase 1 takes VCM onto the sampling units' bottom plates and VBIAS onto
# their top plates, phase 2 joins their bottom plates to the outputs and their top plates to VCMFB.
proc lsl::cmfb_sc_switches {} {
    return {
        {SPB VCM P1 P1B} {SPT VBIAS P1 P1B} {SNB VCM P1 P1B} {SNT VBIAS P1 P1B}
        {SPB OUTP P2 P2B} {SPT VCMFB P2 P2B} {SNB OUTN P2 P2B} {SNT VCMFB P2 P2B}
    }
}

# The array's ports and the nets they join.
proc lsl::cmfb_sc_plates {} {
    return {CCP_TOP VCMFB CCP_BOT OUTP CSP_TOP SPT CSP_BOT SPB CCN_TOP VCMFB CCN_BOT OUTN CSN_TOP SNT CSN_BOT SNB}
}

# The smallest inner grid, fewest positions first, on which lsl::capcc deals the groups: rows 2, 6, 10, ...
# and an even number of columns, as lsl::capcc demands.
proc lsl::cmfb_sc_grid {groups sides} {
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set candidates {}
    for {set rows 2} {$rows <= $total + 4} {incr rows 4} {
        for {set cols 2} {$cols <= $total + 2} {incr cols 2} {
            if {$rows * $cols >= $total} { lappend candidates [list [expr {$rows * $cols}] $rows $cols] }
        }
    }

    # Try each grid as lsl::capcc deals it
    foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] {
        lassign $candidate - rows cols
        set lefts [lmap r [lsearch -all [lrepeat $rows x] x] {capcc_left_side [expr {$r + 1}]}]
        if {![catch {check_common_centroid [common_centroid_sides $sides $groups $rows $cols $lefts] 1}]} {
            return [list $rows $cols]
        }
    }
    error "lsl::cmfb_sc: no grid deals the groups $groups"
}

# Pitch of the band's levels: every pad of a via stack from a port's metal to the level's metal, or from
# the level's metal to the bank's columns, with its space around it.
proc lsl::cmfb_sc_level_pitch {metals level column} {
    set w [landing $level $column]
    set pitch [expr {$w + [space_beside $level $w]}]
    foreach from [concat $metals [list $column]] {
        if {$from eq $level} { error "lsl::cmfb_sc: a port on $level, the band's own metal" }
        foreach m [metal_range {*}[lsort -command metal_order_compare [list $from $level]]] {
            set p [stack_pad $from $level $m]
            set pitch [expr {max($pitch, $p + [space_beside $m $p])}]
        }
    }
    return [expr {ceil($pitch / [fact grid]) * [fact grid]}]
}

# Draw the CMFB into cell name from sizes {w l sense sample switch {nkind pkind wn wp fingers}}; returns its
# ports, name -> {layer x y}: OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS.
proc lsl::cmfb_sc {name sizes} {
    set route [fact fet_route]
    set level_metal [dict get $route track]
    set column_metal [dict get $route spine]
    set m1 [dict get [fact tap_metal] first_metal]
    set ring_w [fact tap_rules width]
    set wide [landing $level_metal $column_metal]

    # Draw the switch bank
    set bank [tgate ${name}_switches {*}[dict get $sizes switch] switches [cmfb_sc_switches]]
    set columns [dict get $lsl::join_columns ${name}_switches]
    lassign [cell_bbox ${name}_switches] bx0 by0 bx1 by1

    # Draw the array on the smallest grid that takes the units
    set sense [dict get $sizes sense]
    set sample [dict get $sizes sample]
    set groups [dict create CCP $sense CSP $sample CCN $sense CSN $sample]
    set sides {{CCP CSP} {CCN CSN}}
    lassign [cmfb_sc_grid $groups $sides] rows cols
    set array [capcc ${name}_array groups $groups sides $sides rows $rows cols $cols \
        w [dict get $sizes w] l [dict get $sizes l] lone 1]
    lassign [cell_bbox ${name}_array] ax0 ay0 ax1 ay1

    # Give each net between the array and the bank a level above the array, clear of the bank, between
    # two shield tracks
    set plates [cmfb_sc_plates]
    set nets [lsort -unique [dict values $plates]]
    set metals [lsort -unique [concat $m1 [lmap port [dict keys $plates] {lindex [dict get $array $port] 0}]]]
    set pitch [cmfb_sc_level_pitch $metals $level_metal $column_metal]
    set space [fact tap_rules cap_space]
    set ring_y0 [expr {$ay0 - $space - $ring_w}]
    set base [expr {max($ay1, $ring_y0 + ($by1 - $by0) + [fact tap_rules device_space])}]
    set levels [dict create]
    set k 2
    foreach net $nets {
        dict set levels $net [snap [expr {$base + $k * $pitch}]]
        incr k
    }
    set shields [list [snap [expr {$base + $pitch}]] [snap [expr {$base + $k * $pitch}]]]
    set band_top [expr {$base + ($k + 1) * $pitch}]

    # Ring the array and the band above it
    new_cell ${name}_caps
    place_as_is ${name}_array
    set caps_ring [guardring [list $ax0 $ay0 $ax1 $band_top] type p net VSS space $space]
    tie_to_ring [dict get $array DUM] $caps_ring

    # Shield the levels: a tie track below and above them across the ring, on the ring at both ends, so
    # that the band is a shielded channel like the array's own
    lassign $caps_ring rx0 - rx1
    set sides [list [expr {$rx0 + $ring_w / 2.0}] [expr {$rx1 - $ring_w / 2.0}]]
    foreach y $shields {
        wire $level_metal [lindex $sides 0] $y [lindex $sides 1] $y $wide
        foreach x $sides { via_stack $m1 $level_metal $x $y 1 }
    }
    # Strap them over the first and last columns' middles (lsl::capcc puts the first column at x = 0)
    set half [expr {[dict get $sizes w] / 2.0}]
    foreach x [list $half [expr {$ax1 - $half}]] {
        wire $m1 $x [lindex $shields 0] $x [lindex $shields 1]
        foreach y $shields { via_stack $m1 $level_metal $x $y 1 }
    }
    set reach [dict create]

    # Run each array port up its own metal to its net's level
    dict for {port net} $plates {
        lassign [dict get $array $port] layer x y
        set yl [dict get $levels $net]
        wire $layer $x $y $x $yl
        via_stack $layer $level_metal $x $yl 1
        dict lappend reach $net $x
    }

    # Place the bank beside the ring, bottoms aligned
    new_cell $name
    place_as_is ${name}_caps
    lassign [cell_bbox ${name}_caps] cx0 cy0 cx1 cy1
    set gap [expr {2 * [fact tap_rules well_enclosure] + [fact tap_rules device_space] + 1.0}]
    set dx [snap [expr {$cx1 + $gap - $bx0}]]
    set dy [snap [expr {$cy0 - $by0}]]
    place ${name}_switches [expr {$bx0 + $dx}] [expr {$by0 + $dy}]

    # Run each level over to its net's column in the bank, the column up to it
    set ports [dict create]
    dict for {net yl} $levels {
        lassign [dict get $columns $net] layer x - yhigh
        set x [expr {$x + $dx}]
        wire $layer $x [expr {$yhigh + $dy}] $x $yl $wide
        via $level_metal $layer $x $yl
        set xs [lsort -real [dict get $reach $net]]
        wire $level_metal [lindex $xs 0] $yl $x $yl $wide
        if {$net in {OUTP OUTN VCMFB}} { dict set ports $net [list $level_metal $x $yl] }
    }

    # Take VCM and VBIAS at their columns' tops
    foreach net {VCM VBIAS} {
        lassign [dict get $columns $net] layer x - yhigh
        dict set ports $net [list $layer [expr {$x + $dx}] [expr {$yhigh + $dy}]]
    }

    # Bring the clock nets out of the bank past its columns
    set right [expr {$bx1 + $dx}]
    foreach net {P1 P2 P1B P2B} {
        lassign [dict get $bank $net] layer x y
        set y [expr {$y + $dy}]
        wire $layer [expr {$x + $dx}] $y $right $y $wide
        dict set ports $net [list $layer $right $y]
    }

    # Strap the array's ring to the nfet ring along their bottom sides
    lassign [cell_bbox ${name}_switches_nfet_ring] nx0
    set ys [expr {$cy0 + $ring_w / 2.0}]
    wire $m1 [lindex $caps_ring 2] $ys [expr {$nx0 + $dx}] $ys [landing $m1 [metal_above $m1]]

    # Take the supplies from the bank's rings
    foreach net {VDD VSS} {
        lassign [dict get $bank $net] layer x y
        dict set ports $net [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    # Pin the ports
    dict for {pname at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $pname $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ports
}
