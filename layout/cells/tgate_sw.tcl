# tgate_sw: the integrators' switch, an nfet and a pfet row in parallel between A and B, each in its own ring.
lsl::tgate tgate_sw {*}[dict get $sizes tgate_sw]
