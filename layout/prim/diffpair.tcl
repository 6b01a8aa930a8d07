# Differential pair
# lsl::diffpair draws an interdigitated pair as one row of lsl::fetrows: each side gets exactly the
# fingers asked for, in the pattern given (ABBA, the default, is common-centroid in x).

namespace eval lsl {}

proc lsl::diffpair_defaults {} {
    return [dict create kind nfet w 2.0 l 0.5 fingers 4 pattern ABBA tie VSS]
}

# The side (A or B) of every finger along the row: the pattern repeated over 2 x fingers positions. A
# pattern that gives the sides unequal fingers is an error.
proc lsl::diffpair_sequence {fingers pattern} {
    # Repeat the pattern over the row
    set seq [string range [string repeat $pattern $fingers] 0 [expr {2 * $fingers - 1}]]

    # Refuse a pattern that gives the sides unequal fingers
    foreach side {A B} {
        if {[regexp -all $side $seq] != $fingers} { error "lsl::diffpair: pattern gives side $side [regexp -all $side $seq] fingers" }
    }
    return [split $seq ""]
}

# An interdigitated pair: fingers per side, pattern repeated over the row (ABBA is common-centroid in x).
proc lsl::diffpair {name args} {
    set p [dict merge [diffpair_defaults] $args]

    # Draw the row, sources common
    set fingers [lmap c [diffpair_sequence [dict get $p fingers] [dict get $p pattern]] {list S D$c G$c}]
    return [fetrows $name [list [list [dict get $p kind] [dict get $p w] [dict get $p l] $fingers]] [dict get $p tie]]
}
