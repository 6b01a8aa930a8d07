# tgate_sw: the integrators' switch, an nfet and a pfet row in parallel between A and B, each in its own ring.
# structure: --arrays 0 --rings p:1,n:1 --fet-rows 2 --lone-fets 0
lsl::tgate tgate_sw {*}[dict get $sizes tgate_sw]
