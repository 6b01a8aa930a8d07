# Complementary blocks
# lsl::cmos_blocks draws nfet rows in a p-tap ring (tie VSS) under pfet rows in an n-tap ring in n-well
# (tie VDD), and joins the nets they share right of both rings. lsl::tgate, lsl::gate and the OTA build
# on it; lsl::pair_length gives the first two one channel length for the two kinds. lsl::join_columns
# holds, for each cell drawn, where each joined net runs up between the rings, so that a block can land
# on it.

namespace eval lsl {
    variable join_columns [dict create]
}

# One length for a pair of kinds: by default the longer of their minimum lengths.
proc lsl::pair_length {kinds l} {
    if {$l ne {}} { return $l }
    return [tcl::mathfunc::max {*}[lmap k $kinds {fact $k lmin}]]
}

# An nfet block in a p-tap ring (tie VSS) under a pfet block in an n-tap ring in n-well (tie VDD), each
# a list of rows {kind w l fingers} of fingers {S D G}, lowest first; the nets in joins are tied between
# the blocks right of both rings. Internal nets get neither pin nor label; inner nets get a label in this
# cell but no pin in any cell. Returns the ports of the cell: every other net of either block (a joined
# one where the nfet block has it).
proc lsl::cmos_blocks {name nrows prows joins {internal {}} {inner {}}} {
    # Draw each block in its ring
    set blocks [dict create]
    foreach kind {nfet pfet} rows [list $nrows $prows] tie {VSS VDD} ring {p n} {
        set ports [fetrows ${name}_$kind $rows $tie $internal $inner]
        new_cell ${name}_${kind}_ring
        set box [wrap_in_ring ${name}_$kind [dict remove $ports {*}$inner] $tie type $ring net $tie]
        # Take the ring's own pin, mid-way along its bottom side on first metal, as the tie port.
        set m1 [dict get [fact tap_metal] first_metal]
        dict set ports $tie [list $m1 [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] \
            [expr {[lindex $box 1] + [fact tap_rules width] / 2.0}]]
        dict set blocks $kind $ports
    }

    # Stack the pfet block above, right edges aligned
    new_cell $name
    lassign [cell_bbox ${name}_nfet_ring] nx0 ny0 nx1 ny1
    lassign [cell_bbox ${name}_pfet_ring] px0 py0 px1 py1
    set gap [expr {2 * [fact tap_rules well_enclosure] + [fact tap_rules device_space] + 1.0}]
    place ${name}_nfet_ring $nx0 $ny0
    set dy [expr {$ny1 + $gap - $py0}]
    set dx [expr {$nx1 - $px1}]
    place ${name}_pfet_ring [expr {$px0 + $dx}] [expr {$py0 + $dy}]

    # Join the shared nets and pin the ports
    variable join_columns
    dict set join_columns $name [join_blocks $blocks $joins $dx $dy [expr {max($nx1, $px1 + $dx)}]]
    return [block_ports $blocks $dx $dy $inner]
}

# Each joined net from the nfet block to the pfet block: out on the track metal past the rings, up on the
# spine metal, one column per net. Returns net -> {layer x y_low y_high} of each column.
proc lsl::join_blocks {blocks joins dx dy xedge} {
    set r [fact fet_route]
    set track [dict get $r track]
    set spine [dict get $r spine]
    set w [landing $track $spine]
    set columns [dict create]
    set k 0
    foreach net $joins {
        set x [expr {$xedge + [fact tap_rules device_space] + ($k + 0.5) * ($w + [space_beside $spine $w])}]
        lassign [dict get $blocks nfet $net] layer xn yn
        lassign [dict get $blocks pfet $net] layer xp yp
        set yp [expr {$yp + $dy}]

        # Run out on tracks, up on the spine
        wire $track $xn $yn $x $yn $w
        wire $track [expr {$xp + $dx}] $yp $x $yp $w
        via $track $spine $x $yn
        via $track $spine $x $yp
        wire $spine $x $yn $x $yp $w
        dict set columns $net [list $spine $x [expr {min($yn, $yp)}] [expr {max($yn, $yp)}]]
        incr k
    }
    return $columns
}

# The cell's pins: the nfet block's nets, then the pfet block's others, shifted to where it sits. Inner
# nets get a label without a pin and are not returned.
proc lsl::block_ports {blocks dx dy {inner {}}} {
    # Collect the ports, nfet block first
    set ports [dict get $blocks nfet]
    dict for {net at} [dict get $blocks pfet] {
        if {[dict exists $ports $net]} continue
        lassign $at layer x y
        dict set ports $net [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    # Pin them in this cell, label the inner nets
    dict for {name at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        if {$name in $inner} {
            rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            label $name c $layer
        } else {
            pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    return [dict remove $ports {*}$inner]
}
