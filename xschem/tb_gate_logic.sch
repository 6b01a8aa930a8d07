v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="gate_logic: function of the extracted gates over the four input states, and the inverter's delay into 20 fF"}
C {gate_inv.sym} 240 0 0 0 {name=Xinv}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 10 0 1 {name=l2 sig_type=std_logic lab=yi}
C {lab_pin.sym} 160 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 50 0 0 {name=l4 lab=0}
C {gate_nand2.sym} 540 0 0 0 {name=Xnand}
C {lab_pin.sym} 460 10 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 30 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 10 0 1 {name=l7 sig_type=std_logic lab=yn}
C {lab_pin.sym} 460 50 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {gnd.sym} 460 70 0 0 {name=l9 lab=0}
C {gate_nor2.sym} 840 0 0 0 {name=Xnor}
C {lab_pin.sym} 760 10 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 10 0 1 {name=l12 sig_type=std_logic lab=yo}
C {lab_pin.sym} 760 50 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {gnd.sym} 760 70 0 0 {name=l14 lab=0}
C {vsource.sym} 1100 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {gnd.sym} 1100 30 0 0 {name=l16 lab=0}
T {Step through the four input states
A toggles every 10 ns, B every 20 ns: (A, B) = 00, 10, 01, 11 hold at 5, 15, 25 and 35 ns} 40 240 0 0 0.3 0.3 {}
C {vsource.sym} 200 380 0 0 {name=Va value="pulse(0 \{vdd\} 10n 0.1n 0.1n 9.9n 20n)"}
C {lab_pin.sym} 200 350 0 1 {name=l17 sig_type=std_logic lab=a}
C {gnd.sym} 200 410 0 0 {name=l18 lab=0}
C {vsource.sym} 360 380 0 0 {name=Vb value="pulse(0 \{vdd\} 20n 0.1n 0.1n 19.9n 40n)"}
C {lab_pin.sym} 360 350 0 1 {name=l19 sig_type=std_logic lab=b}
C {gnd.sym} 360 410 0 0 {name=l20 lab=0}
T {Load each output with 20 fF
a gate input and a short wire in the clock generator} 1232 240 0 0 0.3 0.3 {}
C {capa.sym} 1392 380 0 0 {name=Ci value="20f"}
C {lab_pin.sym} 1392 350 0 1 {name=l21 sig_type=std_logic lab=yi}
C {gnd.sym} 1392 410 0 0 {name=l22 lab=0}
C {capa.sym} 1552 380 0 0 {name=Cn value="20f"}
C {lab_pin.sym} 1552 350 0 1 {name=l23 sig_type=std_logic lab=yn}
C {gnd.sym} 1552 410 0 0 {name=l24 lab=0}
C {capa.sym} 1712 380 0 0 {name=Co value="20f"}
C {lab_pin.sym} 1712 350 0 1 {name=l25 sig_type=std_logic lab=yo}
C {gnd.sym} 1712 410 0 0 {name=l26 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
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
.endc"}
