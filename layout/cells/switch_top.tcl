# switch_top: the integrators' top-plate switch, one nfet row between A and B in a p-tap ring; dummies on VSS.
# structure: --arrays 0 --rings p:1 --fet-rows 1 --lone-fets 0
set s [dict get $sizes switch_top]

# Draw the fingers in parallel, gates on CLK
# the nfet block of lsl::tgate without its pfet block and join columns, which carried most of its capacitance
set fingers [lrepeat [dict get $s fingers] {A B CLK}]
set ports [lsl::fetrows switch_top_row [list [list [dict get $s kind] [dict get $s w] [dict get $s l] $fingers]] VSS]

# Wrap the row in its ring
lsl::new_cell switch_top
lsl::wrap_in_ring switch_top_row $ports VSS type p net VSS
