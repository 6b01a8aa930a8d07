# ota_fc: the integrators' folded-cascode OTA, seven rows (four nfet rows in a p-tap ring under three pfet
# rows in an n-tap ring), each row common-centroid with a dummy finger at each end.
# structure: --arrays 0 --rings p:1,n:1 --fet-rows 7 --lone-fets 0
lsl::ota_fc ota_fc [dict get $sizes ota_fc]
