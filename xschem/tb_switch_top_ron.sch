v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="switch_top_ron: on-resistance of the extracted switch_top at the OTA's input level, switch closed
* The top-plate switch joins Cs1's top plate to a summing node, which sits at ota_input_common_mode (the
* kit's design/<kit>/bench.param, which signoff includes in every run). A holds that level, and B sits 10 mV
* above it, then 10 mV below, by a source that carries the switch current. The figure is the larger."}
C {switch_top.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 10 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 160 30 0 0 {name=l3 sig_type=std_logic lab=clk}
C {gnd.sym} 160 50 0 0 {name=l4 lab=0}
T {Close the switch} 500 -115 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Vclk value="\{vdd\}"}
C {lab_pin.sym} 660 -30 0 1 {name=l5 sig_type=std_logic lab=clk}
C {gnd.sym} 660 30 0 0 {name=l6 lab=0}
T {Hold A at the OTA's input level} 820 -115 0 0 0.3 0.3 {}
C {vsource.sym} 980 0 0 0 {name=Va value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 980 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {gnd.sym} 980 30 0 0 {name=l8 lab=0}
T {Hold B 10 mV off A
the 10 mV source carries the switch current} 1140 -140 0 0 0.3 0.3 {}
C {vsource.sym} 1300 0 0 0 {name=Vdrop value="0.01"}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 30 0 1 {name=l10 sig_type=std_logic lab=b}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
dc vdrop -0.01 0.01 0.02

* Take the larger of the two
let r = 0.01 / abs(i(vdrop))
let ron_kohm = vecmax(r) / 1000

print ron_kohm
.endc"}
