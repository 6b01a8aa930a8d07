# mirror_p112: a 1:1:2 cascoded pfet mirror, common-centroid, inside an n-tap guard ring in n-well; dummies
# and sources on VDD.
# structure: --arrays 0 --rings n:1 --fet-rows 2 --lone-fets 0
set ports [lsl::mirror mirror_p112_rows {*}[dict get $sizes mirror_p112]]
lsl::new_cell mirror_p112
lsl::wrap_in_ring mirror_p112_rows $ports VDD type n net VDD
