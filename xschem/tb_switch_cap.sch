v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="switch_cap: what the integrator's two top-plate switches add to a summing node, extracted switch_top
* The node's level, ota_input_common_mode, comes from the kit's design/<kit>/bench.param, which signoff
* includes in every run.
* While the first integrator integrates, one switch joins Cs1's top plate to the summing node and the other,
* open, still hangs on that plate from the input common-mode level. The closed switch has both ends on the
* node and the open one one end, so the node sees the closed switch's gate and junctions and the open one's
* junction. A 1 MHz sine on the node gives its capacitance from the charging current."}
C {switch_top.sym} 240 0 0 0 {name=Xon}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 10 0 1 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 160 30 0 0 {name=l3 sig_type=std_logic lab=clk_on}
C {gnd.sym} 160 50 0 0 {name=l4 lab=0}
C {switch_top.sym} 540 0 0 0 {name=Xoff}
C {lab_pin.sym} 460 10 0 0 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 10 0 1 {name=l6 sig_type=std_logic lab=icm}
C {lab_pin.sym} 460 30 0 0 {name=l7 sig_type=std_logic lab=clk_off}
C {gnd.sym} 460 50 0 0 {name=l8 lab=0}
T {Close one switch and open the other} 800 -115 0 0 0.3 0.3 {}
C {vsource.sym} 960 0 0 0 {name=Vclk_on value="\{vdd\}"}
C {lab_pin.sym} 960 -30 0 1 {name=l9 sig_type=std_logic lab=clk_on}
C {gnd.sym} 960 30 0 0 {name=l10 lab=0}
C {vsource.sym} 1120 0 0 0 {name=Vclk_off value="0"}
C {lab_pin.sym} 1120 -30 0 1 {name=l11 sig_type=std_logic lab=clk_off}
C {gnd.sym} 1120 30 0 0 {name=l12 lab=0}
T {Drive the node at the OTA's input level} 1280 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1440 0 0 0 {name=Vsum value="\{ota_input_common_mode\} ac 1"}
C {lab_pin.sym} 1440 -30 0 1 {name=l13 sig_type=std_logic lab=sum}
C {gnd.sym} 1440 30 0 0 {name=l14 lab=0}
C {vsource.sym} 1600 0 0 0 {name=Vicm value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 1600 -30 0 1 {name=l15 sig_type=std_logic lab=icm}
C {gnd.sym} 1600 30 0 0 {name=l16 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
ac lin 1 1e6 1e6

* Read the node's capacitance
let switch_ff = imag(-i(vsum)) / (2 * pi * 1e6) * 1e15
print switch_ff
.endc"}
