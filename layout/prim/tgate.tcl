# Transmission gate
# lsl::tgate draws a switch from lsl::cmos_blocks: nfet and pfet fingers in parallel between A and B, the
# same number of each at one channel length, nfets on CLK and pfets on CLKB.

namespace eval lsl {}

proc lsl::tgate_defaults {} {
    return [dict create nkind nfet pkind pfet wn 1.0 wp 2.0 l {} fingers 2]
}

# A transmission gate: fingers in parallel between A and B, nfets on CLK, pfets on CLKB.
proc lsl::tgate {name args} {
    set p [dict merge [tgate_defaults] $args]
    set n [dict get $p fingers]
    set l [pair_length [list [dict get $p nkind] [dict get $p pkind]] [dict get $p l]]

    # Draw both rows, A and B joined
    return [cmos_blocks $name \
        [list [list [dict get $p nkind] [dict get $p wn] $l [lrepeat $n {A B CLK}]]] \
        [list [list [dict get $p pkind] [dict get $p wp] $l [lrepeat $n {A B CLKB}]]] {A B}]
}
