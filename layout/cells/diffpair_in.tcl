# diffpair_in: the OTA's input-pair size class, interdigitated, inside a p-tap guard ring; dummies tied to VSS.
# structure: --arrays 0 --rings p:1 --fet-rows 1 --lone-fets 0
set ports [lsl::diffpair diffpair_in_row {*}[dict get $sizes diffpair_in]]
lsl::new_cell diffpair_in
lsl::wrap_in_ring diffpair_in_row $ports VSS type p net VSS
