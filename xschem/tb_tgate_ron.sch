v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="tgate_ron: on-resistance of the extracted tgate_sw over the whole input range, switch closed"}
C {tgate_sw.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 10 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 160 30 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 160 50 0 0 {name=l4 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 160 70 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 90 0 0 {name=l6 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 500 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 30 0 0 {name=l8 lab=0}
T {Close the switch} 660 -115 0 0 0.3 0.3 {}
C {vsource.sym} 820 0 0 0 {name=Vclk value="\{vdd\}"}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=clk}
C {gnd.sym} 820 30 0 0 {name=l10 lab=0}
C {vsource.sym} 980 0 0 0 {name=Vclkb value="0"}
C {lab_pin.sym} 980 -30 0 1 {name=l11 sig_type=std_logic lab=clkb}
C {gnd.sym} 980 30 0 0 {name=l12 lab=0}
T {Sweep A from 0.01 vdd to vdd} 1140 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1300 0 0 0 {name=Vx value="0"}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=x}
C {gnd.sym} 1300 30 0 0 {name=l14 lab=0}
C {vcvs.sym} 1500 0 0 0 {name=Ea value="\{vdd\}"}
C {lab_pin.sym} 1500 -30 0 1 {name=l15 sig_type=std_logic lab=a}
C {gnd.sym} 1500 30 0 0 {name=l16 lab=0}
C {lab_pin.sym} 1460 -20 0 0 {name=l17 sig_type=std_logic lab=x}
C {gnd.sym} 1460 20 0 0 {name=l18 lab=0}
T {Hold B 10 mV below A
the 10 mV source carries the switch current} 1620 -140 0 0 0.3 0.3 {}
C {vcvs.sym} 1820 0 0 0 {name=Eb value="1"}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=b1}
C {gnd.sym} 1820 30 0 0 {name=l20 lab=0}
C {lab_pin.sym} 1780 -20 0 0 {name=l21 sig_type=std_logic lab=a}
C {gnd.sym} 1780 20 0 0 {name=l22 lab=0}
C {vsource.sym} 1940 0 0 0 {name=Vdrop value="0.01"}
C {lab_pin.sym} 1940 -30 0 1 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 30 0 1 {name=l24 sig_type=std_logic lab=b}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
dc vx 0.01 1 0.01

* Take the extremes
let r = 0.01 / abs(i(vdrop))
let ron_max_kohm = vecmax(r) / 1000
let ron_min_kohm = vecmin(r) / 1000

print ron_max_kohm ron_min_kohm
.endc"}
