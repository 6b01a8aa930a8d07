# cmfb_sc: the OTA's switched-capacitor CMFB, its array in a p-tap ring beside its eight switches in an nfet and a pfet ring.
# structure: --arrays 1 --rings p:2,n:1 --fet-rows 2 --lone-fets 0
lsl::cmfb_sc cmfb_sc [dict get $sizes cmfb_sc]
