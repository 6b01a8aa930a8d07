# Static CMOS gates
# lsl::gate draws an inv, nand2 or nor2 from lsl::cmos_blocks at one channel length: inputs A and B,
# output Y, and X the series node, which is no port. An unknown gate type is an error.

namespace eval lsl {}

proc lsl::gate_defaults {} {
    return [dict create type inv nkind nfet pkind pfet wn 1.0 wp 2.0 l {}]
}

# Static CMOS logic: inv, nand2, nor2 (inputs A, B, output Y; X is the series node, not a port).
proc lsl::gate {name args} {
    set p [dict merge [gate_defaults] $args]
    set l [pair_length [list [dict get $p nkind] [dict get $p pkind]] [dict get $p l]]

    # Pick the fingers {S D G} of each row and the nets joined between them
    switch -- [dict get $p type] {
        inv   { set nf {{VSS Y A}};         set pf {{VDD Y A}};         set joins {Y A} }
        nand2 { set nf {{VSS X B} {X Y A}}; set pf {{VDD Y A} {VDD Y B}}; set joins {Y A B} }
        nor2  { set nf {{VSS Y A} {VSS Y B}}; set pf {{VDD X A} {X Y B}}; set joins {Y A B} }
        default { error "lsl::gate: no gate type '[dict get $p type]'" }
    }

    # Draw both rows, X kept internal
    return [cmos_blocks $name [list [list [dict get $p nkind] [dict get $p wn] $l $nf]] \
        [list [list [dict get $p pkind] [dict get $p wp] $l $pf]] $joins X]
}
