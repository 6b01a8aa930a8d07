# mirror_n112: a 1:1:2 cascoded nfet mirror, common-centroid, inside a p-tap guard ring; dummies tied to VSS.
# structure: --arrays 0 --rings p:1 --fet-rows 2 --lone-fets 0
set ports [lsl::mirror mirror_n112_rows {*}[dict get $sizes mirror_n112]]
lsl::new_cell mirror_n112
lsl::wrap_in_ring mirror_n112_rows $ports VSS type p net VSS
