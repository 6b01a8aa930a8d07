# lsl::fetrows — rows of one-finger transistors from the kit's generator, a dummy finger at each row end.
# Every finger has the same three stubs on the stub metal: source and drain down across the row's lower
# channel, gate up across its upper channel; only the via onto its net's track moves. Nets that meet in
# more than one channel are joined by a spine left of the rows. lsl::diffpair and lsl::mirror build on it.

namespace eval lsl {}

# One finger's cells: <row>_fetunit (the generator's device) and <row>_fetdummy (the same finger, named
# apart so that checks/structure.py sees the row ends). Returns the unit's size and its pads, relative to
# the unit's lower-left corner.
proc lsl::fet_unit {row kind w l} {
    new_cell ${row}_fetunit
    set pads [device $kind m0 0 0 w $w l $l]
    lassign [cell_bbox ${row}_fetunit] x0 y0 x1 y1
    new_cell ${row}_fetdummy
    place ${row}_fetunit 0 0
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
    set all [concat [list [list $tie $tie $tie]] $fingers [list [list $tie $tie $tie]]]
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
    set pitch [expr {[track_width] + [fact metal [dict get [fact fet_route] track] space]}]
    return [expr {$y0 + [fact fet_route_gap] + ($t + 0.5) * $pitch}]
}

proc lsl::channel_height {nets} {
    return [expr {[track_y 0 [llength $nets]] - [track_y 0 0] + 2 * [fact fet_route_gap]}]
}

# Draw one row with its channels from height y; returns the next row's height and each net's tracks.
proc lsl::fetrow_draw {plan y} {
    set r [fact fet_route]
    set stub [dict get $r stub]
    set track [dict get $r track]
    # Stubs at the metal's minimum width: beside a short finger's pads a via-wide stub comes too close.
    set sw [fact metal $stub width]
    set tw [track_width]
    set u [dict get $plan unit]
    set px [expr {[dict get $u w] + [fact fet_gap]}]
    set yl $y
    set yu [expr {$yl + [channel_height [dict get $plan low]]}]
    set yh [expr {$yu + [dict get $u h]}]
    set n [llength [dict get $plan fingers]]
    set tracks [dict create]
    set i 0
    foreach f [dict get $plan fingers] {
        lassign $f s d g
        set x [expr {$i * $px}]
        set dummy [expr {$i == 0 || $i == $n - 1}]
        place [dict get $plan cell]_[expr {$dummy ? "fetdummy" : "fetunit"}] $x $yu
        # A net on two tracks (the tie net) takes its first for the source, its last for the drain, so
        # that a dummy's two vias are not side by side.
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
# spine's foot.
proc lsl::fetrows {name rows tie {internal {}}} {
    set plans {}
    set i 0
    foreach spec $rows { lappend plans [fetrow_plan $name $i $spec $tie]; incr i }
    new_cell $name
    set y 0.0
    set tracks [dict create]
    foreach plan $plans {
        lassign [fetrow_draw $plan $y] y more
        dict for {net list} $more { foreach t $list { dict lappend tracks $net $t } }
    }
    return [fetrow_ports $tracks $tie $internal]
}

# Spines left of the rows join each net's tracks; every net but the tie net gets a pin on a track end.
proc lsl::fetrow_ports {tracks tie {internal {}}} {
    set r [fact fet_route]
    set track [dict get $r track]
    set spine [dict get $r spine]
    set sw [landing $track $spine]
    set tw [track_width]
    set pitch [expr {$sw + [fact metal $spine space]}]
    set ports [dict create]
    set k 0
    dict for {net list} $tracks {
        set ys [lsort -real [lmap t $list {lindex $t 0}]]
        if {[llength $ys] > 1 || $net eq $tie} {
            set xs [expr {-[fact fet_route_gap] - ($k + 0.5) * $pitch}]
            foreach yt $ys {
                wire $track $xs $yt 0 $yt $tw
                via $track $spine $xs $yt
            }
            # The tie net's spine runs on below every track, where its via stack to the ring has room.
            set foot [expr {$net eq $tie ? [lindex $ys 0] - 3 * ($tw + [fact metal $track space]) : [lindex $ys 0]}]
            wire $spine $xs $foot $xs [lindex $ys end] $sw
            incr k
            if {$net eq $tie} { dict set ports $net [list $spine $xs $foot] }
        }
        if {$net ne $tie && $net ni $internal} {
            lassign [lindex $list 0] yt xr
            set h [expr {[fact metal $track width] / 2.0}]
            pin $net $track [expr {$xr - 2 * $h}] [expr {$yt - $h}] $xr [expr {$yt + $h}]
            dict set ports $net [list $track [expr {$xr - $h}] $yt]
        }
    }
    return $ports
}

proc lsl::diffpair_defaults {} {
    return [dict create kind nfet w 2.0 l 0.5 fingers 4 pattern ABBA tie VSS]
}

# An interdigitated pair: fingers per side, pattern repeated over the row (ABBA is common-centroid in x).
proc lsl::diffpair {name args} {
    set p [dict merge [diffpair_defaults] $args]
    set seq [string range [string repeat [dict get $p pattern] [dict get $p fingers]] 0 [expr {2 * [dict get $p fingers] - 1}]]
    foreach side {A B} {
        if {[regexp -all $side $seq] != [dict get $p fingers]} { error "lsl::diffpair: pattern gives side $side [regexp -all $side $seq] fingers" }
    }
    set fingers [lmap c [split $seq ""] {list S D$c G$c}]
    return [fetrows $name [list [list [dict get $p kind] [dict get $p w] [dict get $p l] $fingers]] [dict get $p tie]]
}

proc lsl::mirror_defaults {} {
    return [dict create kind nfet w 2.0 l 1.0 ratio {1 1 2} unit 2 cascode_w 2.0 cascode_l 0.5 tie VSS]
}

# A cascoded mirror, sources on the tie net (the rail): branch 0 is the reference; the mirror row is common-centroid in x (pairs dealt as in
# lsl::capcc), the cascode row above it repeats the same order.
proc lsl::mirror {name args} {
    set p [dict merge [mirror_defaults] $args]
    set groups {}
    set b 0
    foreach r [dict get $p ratio] { lappend groups $b [expr {$r * [dict get $p unit]}]; incr b }
    set n [tcl::mathop::+ {*}[dict values $groups]]
    set order [lindex [capcc_assign $groups 1 $n] 0]
    set low [lmap b $order {list [dict get $p tie] X$b G}]
    set high [lmap b $order {list X$b D$b GC}]
    return [fetrows $name [list [list [dict get $p kind] [dict get $p w] [dict get $p l] $low] \
        [list [dict get $p kind] [dict get $p cascode_w] [dict get $p cascode_l] $high]] [dict get $p tie]]
}

# An nfet block in a p-tap ring (tie VSS) under a pfet block in an n-tap ring in n-well (tie VDD), each
# one row of fingers {S D G}; the nets in joins are tied between the blocks right of both rings. Returns
# the ports of the cell: every net of either block (a joined one where the nfet block has it).
proc lsl::cmos_blocks {name nrow prow joins {internal {}}} {
    set blocks [dict create]
    foreach kind {nfet pfet} row [list $nrow $prow] tie {VSS VDD} ring {p n} {
        set ports [fetrows ${name}_$kind [list $row] $tie $internal]
        new_cell ${name}_${kind}_ring
        set box [wrap_in_ring ${name}_$kind $ports $tie type $ring net $tie]
        # The ring's own pin sits mid-way along its bottom side, on first metal.
        set m1 [dict get [fact tap_metal] first_metal]
        dict set ports $tie [list $m1 [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] \
            [expr {[lindex $box 1] + [fact tap_rules width] / 2.0}]]
        dict set blocks $kind $ports
    }
    new_cell $name
    lassign [cell_bbox ${name}_nfet_ring] nx0 ny0 nx1 ny1
    lassign [cell_bbox ${name}_pfet_ring] px0 py0 px1 py1
    set gap [expr {2 * [fact tap_rules well_enclosure] + [fact tap_rules device_space] + 1.0}]
    place ${name}_nfet_ring $nx0 $ny0
    set dy [expr {$ny1 + $gap - $py0}]
    set dx [expr {$nx1 - $px1}]
    place ${name}_pfet_ring [expr {$px0 + $dx}] [expr {$py0 + $dy}]
    join_blocks $blocks $joins $dx $dy [expr {max($nx1, $px1 + $dx)}]
    return [block_ports $blocks $dx $dy]
}

# Each joined net from the nfet block to the pfet block: out on the track metal past the rings, up on the
# spine metal, one column per net.
proc lsl::join_blocks {blocks joins dx dy xedge} {
    set r [fact fet_route]
    set track [dict get $r track]
    set spine [dict get $r spine]
    set w [landing $track $spine]
    set k 0
    foreach net $joins {
        set x [expr {$xedge + [fact tap_rules device_space] + ($k + 0.5) * ($w + [fact metal $spine space])}]
        lassign [dict get $blocks nfet $net] layer xn yn
        lassign [dict get $blocks pfet $net] layer xp yp
        set yp [expr {$yp + $dy}]
        wire $track $xn $yn $x $yn $w
        wire $track [expr {$xp + $dx}] $yp $x $yp $w
        via $track $spine $x $yn
        via $track $spine $x $yp
        wire $spine $x $yn $x $yp $w
        incr k
    }
}

# The cell's pins: the nfet block's nets, then the pfet block's others, shifted to where it sits.
proc lsl::block_ports {blocks dx dy} {
    set ports [dict get $blocks nfet]
    dict for {net at} [dict get $blocks pfet] {
        if {[dict exists $ports $net]} continue
        lassign $at layer x y
        dict set ports $net [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    dict for {name at} $ports {
        lassign $at layer x y
        set h [expr {[fact metal $layer width] / 2.0}]
        pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $ports
}

proc lsl::tgate_defaults {} {
    return [dict create nkind nfet pkind pfet wn 1.0 wp 2.0 l {} fingers 2]
}

# One length for a pair of kinds: by default the longer of their minimum lengths.
proc lsl::pair_length {kinds l} {
    if {$l ne {}} { return $l }
    return [tcl::mathfunc::max {*}[lmap k $kinds {fact $k lmin}]]
}

# A transmission gate: fingers in parallel between A and B, nfets on CLK, pfets on CLKB.
proc lsl::tgate {name args} {
    set p [dict merge [tgate_defaults] $args]
    set n [dict get $p fingers]
    set l [pair_length [list [dict get $p nkind] [dict get $p pkind]] [dict get $p l]]
    return [cmos_blocks $name \
        [list [dict get $p nkind] [dict get $p wn] $l [lrepeat $n {A B CLK}]] \
        [list [dict get $p pkind] [dict get $p wp] $l [lrepeat $n {A B CLKB}]] {A B}]
}

proc lsl::gate_defaults {} {
    return [dict create type inv nkind nfet pkind pfet wn 1.0 wp 2.0 l {}]
}

# Static CMOS logic: inv, nand2, nor2 (inputs A, B, output Y; X is the series node, not a port).
proc lsl::gate {name args} {
    set p [dict merge [gate_defaults] $args]
    set l [pair_length [list [dict get $p nkind] [dict get $p pkind]] [dict get $p l]]
    switch -- [dict get $p type] {
        inv   { set nf {{VSS Y A}};         set pf {{VDD Y A}};         set joins {Y A} }
        nand2 { set nf {{VSS X B} {X Y A}}; set pf {{VDD Y A} {VDD Y B}}; set joins {Y A B} }
        nor2  { set nf {{VSS Y A} {VSS Y B}}; set pf {{VDD X A} {X Y B}}; set joins {Y A B} }
        default { error "lsl::gate: no gate type '[dict get $p type]'" }
    }
    return [cmos_blocks $name [list [dict get $p nkind] [dict get $p wn] $l $nf] \
        [list [dict get $p pkind] [dict get $p wp] $l $pf] $joins X]
}
