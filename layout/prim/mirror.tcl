# Cascoded current mirror
# lsl::mirror draws a cascoded mirror as two rows of lsl::fetrows, sources on the tie net (the rail).
# The mirror row is common-centroid in x, its branches dealt in mirrored pairs by lsl::common_centroid_grid,
# and the cascode row above it repeats the same order.

namespace eval lsl {}

proc lsl::mirror_defaults {} {
    return [dict create kind nfet w 2.0 l 1.0 ratio {1 1 2} unit 2 cascode_w 2.0 cascode_l 0.5 tie VSS]
}

# A cascoded mirror: branch 0 is the reference, and branch b has its ratio times unit fingers; net Xb joins
# branch b's mirror and cascode devices, Db is its drain, G and GC the two gate nets.
proc lsl::mirror {name args} {
    set p [dict merge [mirror_defaults] $args]

    # Count each branch's fingers
    set groups {}
    set b 0
    foreach r [dict get $p ratio] { lappend groups $b [expr {$r * [dict get $p unit]}]; incr b }
    set n [tcl::mathop::+ {*}[dict values $groups]]

    # Deal the branches along one row
    set order [lindex [common_centroid_grid $groups 1 $n] 0]

    # Draw the mirror row and the cascode row above it
    set low [lmap b $order {list [dict get $p tie] X$b G}]
    set high [lmap b $order {list X$b D$b GC}]
    return [fetrows $name [list [list [dict get $p kind] [dict get $p w] [dict get $p l] $low] \
        [list [dict get $p kind] [dict get $p cascode_w] [dict get $p cascode_l] $high]] [dict get $p tie]]
}
