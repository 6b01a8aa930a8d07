# gate_nor2: a static CMOS nor2 from lsl::gate, nfets in a p-tap ring under pfets in an n-tap ring.
# structure: --arrays 0 --rings p:1,n:1 --fet-rows 2 --lone-fets 0
lsl::gate gate_nor2 {*}[dict get $sizes gate_nor2]
