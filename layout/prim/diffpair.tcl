# Differential pair
# lsl::diffpair draws an interdigitated pair as one row of lsl::fetrows: each side gets exactly the
# fingers asked for, in the pattern given (ABBA, the default, is common-centroid in x).

namespace eval lsl {}

proc lsl::diffpair_defaults {} {
    return [dict create kind nfet w 2.0 l 0.5 fingers 4 pattern ABBA tie VSS]
}

# An interdigitated pair: fingers per side, pattern repeated over the row (ABBA is common-centroid in x).
proc lsl::diffpair {name args} {
    set p [dict merge [diffpair_defaults] $args]

    # Repeat the pattern over the row
    set seq [string range [string repeat [dict get $p pattern] [dict get $p fingers]] 0 [expr {2 * [dict get $p fingers] - 1}]]

    # Refuse a pattern that gives the sides unequal fingers
    foreach side {A B} {
        if {[regexp -all $side $seq] != [dict get $p fingers]} { error "lsl::diffpair: pattern gives side $side [regexp -all $side $seq] fingers" }
    }

    # Draw the row, sources common
    set fingers [lmap c [split $seq ""] {list S D$c G$c}]
    return [fetrows $name [list [list [dict get $p kind] [dict get $p w] [dict get $p l] $fingers]] [dict get $p tie]]
}
