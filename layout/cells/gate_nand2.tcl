# gate_nand2: a static CMOS nand2 from lsl::gate, nfets in a p-tap ring under pfets in an n-tap ring.
# structure: --arrays 0 --rings p:1,n:1 --fet-rows 2 --lone-fets 0
lsl::gate gate_nand2 {*}[dict get $sizes gate_nand2]
