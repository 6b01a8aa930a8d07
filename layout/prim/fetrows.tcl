# Transistor rows
# lsl::fetrows draws rows of one-finger transistors from the kit's generator with a dummy finger at each
# row end. Every finger has the same three stubs on the stub metal (source and drain down across the row's
# lower channel, gate up across its upper channel), and only the via onto its net's track moves. Nets that
# meet in more than one channel are joined by a spine left of the rows.

namespace eval lsl {}

# One finger's cells: <row>_fetunit (the generator's device) and <row>_fetdummy (the same finger under a
# name of its own, so that a viewer shows the row ends; the structure check reads no names). Returns the
# unit's size and its pads, relative to the unit's lower-left corner.
proc lsl::fet_unit {row kind w l} {
    new_cell ${row}_fetunit
    set pads [device $kind m0 0 0 w $w l $l]
    lassign [cell_bbox ${row}_fetunit] x0 y0 x1 y1
    new_cell ${row}_fetdummy
    place ${row}_fetunit 0 0

    # Make the pads relative to the corner
    set rel [dict map {t b} $pads {
        lassign $b a0 b0 a1 b1
        list [expr {$a0 - $x0}] [expr {$b0 - $y0}] [expr {$a1 - $x0}] [expr {$b1 - $y0}]
    }]
    return [dict create w [expr {$x1 - $x0}] h [expr {$y1 - $y0}] pads $rel]
}

# The nets of a channel in track order: the tie net at both edges, the others between, first seen first.
proc lsl::channel_nets {nets tie} {
    set inner {}
    foreach n $nets { if {$n ne $tie && $n ni $inner} { lappend inner $n } }
    return [concat [list $tie] $inner [list $tie]]
}

# Geometry of one row: its fingers (end dummies added), its two channels' nets, its unit.
proc lsl::fetrow_plan {name index spec tie} {
    lassign $spec kind w l fingers
    set unit [fet_unit ${name}_r$index $kind $w $l]

    # Add a dummy finger at each end, all terminals on the tie net
    set all [concat [list [list $tie $tie $tie]] $fingers [list [list $tie $tie $tie]]]

    # Sort terminals into the two channels
    set low {}
    set high {}
    foreach f $all { lassign $f s d g; lappend low $s $d; lappend high $g }
    return [dict create unit $unit fingers $all low [channel_nets $low $tie] high [channel_nets $high $tie] \
        cell ${name}_r$index]
}

# Width of every channel track: it lands both a stub's via and a spine's.
proc lsl::track_width {} {
    set r [fact fet_route]
    return [expr {max([landing [dict get $r stub] [dict get $r track]], [landing [dict get $r track] [dict get $r spine]])}]
}

# Centre height of track t in a channel that starts at y0.
proc lsl::track_y {y0 t} {
    set pitch [expr {[track_width] + [space_beside [dict get [fact fet_route] track] [track_width]]}]
    return [expr {$y0 + [fact fet_route_gap] + ($t + 0.5) * $pitch}]
}

# Height of a channel that carries the nets, gaps included.
proc lsl::channel_height {nets} {
    return [expr {[track_y 0 [llength $nets]] - [track_y 0 0] + 2 * [fact fet_route_gap]}]
}

# Draw one row with its channels from height y; returns the next row's height and each net's tracks.
proc lsl::fetrow_draw {plan y} {
    set r [fact fet_route]
    set stub [dict get $r stub]
    set track [dict get $r track]
    # Draw stubs at the metal's minimum width: beside a short finger's pads a via-wide stub comes too close.
    set sw [fact metal $stub width]
    set tw [track_width]
    set u [dict get $plan unit]

    # Stack the lower channel, the fingers and the upper channel
    set px [expr {[dict get $u w] + [fact fet_gap]}]
    set yl $y
    set yu [expr {$yl + [channel_height [dict get $plan low]]}]
    set yh [expr {$yu + [dict get $u h]}]
    set n [llength [dict get $plan fingers]]
    set tracks [dict create]

    # Place each finger and its stubs
    set i 0
    foreach f [dict get $plan fingers] {
        lassign $f s d g
        set x [expr {$i * $px}]
        set dummy [expr {$i == 0 || $i == $n - 1}]
        place [dict get $plan cell]_[expr {$dummy ? "fetdummy" : "fetunit"}] $x $yu
        # Take the first track for the source and the last for the drain, for a net on two (the tie net):
        # a dummy's two vias are then not side by side.
        foreach t {S D} net [list $s $d] pick {0 end} {
            lassign [dict get $u pads $t] a0 b0 a1 b1
            set xc [expr {$x + ($a0 + $a1) / 2.0}]
            wire $stub $xc [expr {$yu + $b1 - $sw / 2.0}] $xc [track_y $yl 0] $sw
            via $stub $track $xc [track_y $yl [lindex [lsearch -all [dict get $plan low] $net] $pick]]
        }
        lassign [dict get $u pads G] a0 b0 a1 b1
        set xc [expr {$x + ($a0 + $a1) / 2.0}]
        set last [expr {[llength [dict get $plan high]] - 1}]
        wire $stub $xc [expr {$yu + $b0 + $sw / 2.0}] $xc [track_y $yh $last] $sw
        via $stub $track $xc [track_y $yh [lsearch [dict get $plan high] $g]]
        incr i
    }

    # Run the tracks along the row
    set xr [expr {($n - 1) * $px + [dict get $u w]}]
    foreach side {low high} y0 [list $yl $yh] {
        set t 0
        foreach net [dict get $plan $side] {
            set yt [track_y $y0 $t]
            wire $track 0 $yt $xr $yt $tw
            dict lappend tracks $net [list $yt $xr]
            incr t
        }
    }
    return [list [expr {$yh + [channel_height [dict get $plan high]]}] $tracks]
}

# Draw the rows (each {kind w l fingers}, a finger {S D G} nets) into cell name; returns ports
# name -> {layer x y}: every net but the internal ones on the right end of a track, the tie net on its
# spine's foot. Inner nets are returned too, but get no pin: a caller labels them or routes to them.
proc lsl::fetrows {name rows tie {internal {}} {inner {}}} {
    # Plan every row before the cell: planning draws the unit cells, each as the edit cell.
    set plans {}
    set i 0
    foreach spec $rows { lappend plans [fetrow_plan $name $i $spec $tie]; incr i }

    # Draw the rows bottom up
    new_cell $name
    set y 0.0
    set tracks [dict create]
    foreach plan $plans {
        lassign [fetrow_draw $plan $y] y more
        dict for {net list} $more { foreach t $list { dict lappend tracks $net $t } }
    }
    return [fetrow_ports $tracks $tie $internal $inner]
}

# Spines left of the rows join each net's tracks; every net but the tie net, the internal and the inner
# ones gets a pin on a track end.
proc lsl::fetrow_ports {tracks tie {internal {}} {inner {}}} {
    set r [fact fet_route]
    set track [dict get $r track]
    set spine [dict get $r spine]
    set sw [landing $track $spine]
    set tw [track_width]
    set pitch [expr {$sw + [space_beside $spine $sw]}]
    set ports [dict create]
    set k 0
    dict for {net list} $tracks {
        # Join a net's tracks on a spine
        set ys [lsort -real [lmap t $list {lindex $t 0}]]
        if {[llength $ys] > 1 || $net eq $tie} {
            set xs [expr {-[fact fet_route_gap] - ($k + 0.5) * $pitch}]
            foreach yt $ys {
                wire $track $xs $yt 0 $yt $tw
                via $track $spine $xs $yt
            }
            # Run the tie net's spine on below every track, where its via stack to the ring has room.
            set foot [expr {$net eq $tie ? [lindex $ys 0] - 3 * ($tw + [space_beside $track $tw]) : [lindex $ys 0]}]
            wire $spine $xs $foot $xs [lindex $ys end] $sw
            incr k
            if {$net eq $tie} { dict set ports $net [list $spine $xs $foot] }
        }

        # Pin it on its first track's right end
        if {$net ne $tie && $net ni $internal} {
            lassign [lindex $list 0] yt xr
            set h [expr {[fact metal $track width] / 2.0}]
            if {$net ni $inner} { pin $net $track [expr {$xr - 2 * $h}] [expr {$yt - $h}] $xr [expr {$yt + $h}] }
            dict set ports $net [list $track [expr {$xr - $h}] $yt]
        }
    }
    return $ports
}
