# gate_nor2: a static CMOS nor2 from lsl::gate, nfets in a p-tap ring under pfets in an n-tap ring.
lsl::gate gate_nor2 {*}[dict get $sizes gate_nor2]
