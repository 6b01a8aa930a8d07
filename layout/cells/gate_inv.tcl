# gate_inv: a static CMOS inv from lsl::gate, nfets in a p-tap ring under pfets in an n-tap ring.
lsl::gate gate_inv {*}[dict get $sizes gate_inv]
