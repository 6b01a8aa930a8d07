gate_logic: function of the extracted gates over the four input states, and the inverter's delay into 20 fF
* Plain ngspice deck standing in for an xschem schematic.

Xinv a yi vdd 0 gate_inv
Xnand a b yn vdd 0 gate_nand2
Xnor a b yo vdd 0 gate_nor2
Vsup vdd 0 {vdd}

* Step through the four input states
* A toggles every 10 ns, B every 20 ns: (A, B) = 00, 10, 01, 11 hold at 5, 15, 25 and 35 ns
Va a 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vb b 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)

* Load each output with 20 fF
* a gate input and a short wire in the clock generator
Ci yi 0 20f
Cn yn 0 20f
Co yo 0 20f

.control
set num_threads=1
tran 5p 40n
let half = v(vdd)[0] / 2
let hi = 0.9 * v(vdd)[0]
let lo = 0.1 * v(vdd)[0]

* Measure the inverter's delay
meas tran tphl trig v(a) val=$&half rise=1 targ v(yi) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(yi) val=$&half rise=1
let inv_tpd_ns = (tphl + tplh) / 2 * 1e9

* Read outputs in each state
meas tran vi5 find v(yi) at=5n
meas tran vn5 find v(yn) at=5n
meas tran vo5 find v(yo) at=5n
meas tran vi15 find v(yi) at=15n
meas tran vn15 find v(yn) at=15n
meas tran vo15 find v(yo) at=15n
meas tran vi25 find v(yi) at=25n
meas tran vn25 find v(yn) at=25n
meas tran vo25 find v(yo) at=25n
meas tran vi35 find v(yi) at=35n
meas tran vn35 find v(yn) at=35n
meas tran vo35 find v(yo) at=35n

* Count outputs off their rail
* expected at 5, 15, 25, 35 ns: inverter 1 0 1 0, nand 1 1 1 0, nor 1 0 0 0; comparisons are written
* lt and gt because in a control block < and > redirect output
let logic_errors = (vi5 lt hi) + (vn5 lt hi) + (vo5 lt hi) + (vi15 gt lo) + (vn15 lt hi) + (vo15 gt lo)
let logic_errors = logic_errors + (vi25 lt hi) + (vn25 lt hi) + (vo25 gt lo) + (vi35 gt lo) + (vn35 gt lo) + (vo35 gt lo)

print inv_tpd_ns logic_errors
.endc
.end
