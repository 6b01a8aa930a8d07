# Transmission gate
# lsl::tgate draws one switch or a bank of switches from lsl::cmos_blocks: for each switch, nfet and pfet
# fingers in parallel between its A and B nets, the same number of each at one channel length, nfets on its
# CLK net and pfets on its CLKB net. Every switch shares the one nfet row and the one pfet row.

namespace eval lsl {}

proc lsl::tgate_defaults {} {
    return [dict create nkind nfet pkind pfet wn 1.0 wp 2.0 l {} fingers 2 switches {{A B CLK CLKB}}]
}

# Switched nets of a bank, each once in first-seen order, after checking every switch's nets: a net that
# one switch passes may clock no switch.
proc lsl::tgate_joins {switches} {
    if {[llength $switches] == 0} { error "lsl::tgate: no switches" }
    set joins {}
    set clocks {}
    foreach s $switches {
        if {[llength $s] != 4} { error "lsl::tgate: switch '$s' is not {A B CLK CLKB}" }
        lassign $s a b clk clkb
        if {$a eq $b} { error "lsl::tgate: switch '$s' has A and B on one net" }
        foreach net [list $a $b] { if {$net ni $joins} { lappend joins $net } }
        lappend clocks $clk $clkb
    }
    foreach net $clocks {
        if {$net in $joins} { error "lsl::tgate: net $net is both switched and a clock" }
    }
    return $joins
}

# Transmission gates: for each switch {A B CLK CLKB}, fingers in parallel between A and B, nfets on CLK,
# pfets on CLKB; the switched nets are joined between the rows.
proc lsl::tgate {name args} {
    set p [dict merge [tgate_defaults] $args]
    set n [dict get $p fingers]
    if {![string is integer -strict $n] || $n < 1} { error "lsl::tgate: fingers '$n'" }
    set l [pair_length [list [dict get $p nkind] [dict get $p pkind]] [dict get $p l]]
    set switches [dict get $p switches]
    set joins [tgate_joins $switches]

    # List each row's fingers, switch by switch
    set nf {}
    set pf {}
    foreach s $switches {
        lassign $s a b clk clkb
        lappend nf {*}[lrepeat $n [list $a $b $clk]]
        lappend pf {*}[lrepeat $n [list $a $b $clkb]]
    }

    # Draw both rows, the switched nets joined
    return [cmos_blocks $name [list [list [dict get $p nkind] [dict get $p wn] $l $nf]] \
        [list [list [dict get $p pkind] [dict get $p wp] $l $pf]] $joins]
}
