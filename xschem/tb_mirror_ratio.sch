v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="mirror_ratio: output-to-reference ratios and output resistance of the extracted mirror_n112 (1:1:2, cascoded)
* The bias (mirror_reference_current and the cascode gate's cascode_gate_tracking and cascode_gate_offset)
* comes from the kit's design/<kit>/bench.param, which signoff includes in every run."}
C {vsource.sym} 200 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 30 0 0 {name=l2 lab=0}
C {isource.sym} 360 0 0 0 {name=Iref value="\{mirror_reference_current\}"}
C {lab_pin.sym} 360 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l4 sig_type=std_logic lab=ref}
T {Measure the reference current
0 V ammeter: i(vm0) is the reference cascode's own current, without any gate leakage at G} 520 -140 0 0 0.3 0.3 {}
C {vsource.sym} 680 0 0 0 {name=Vm0 value="0"}
C {lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 680 30 0 1 {name=l6 sig_type=std_logic lab=d0}
T {Tie G to D0
the reference is diode-connected through its cascode (wide swing)} 40 210 0 0 0.3 0.3 {}
C {mirror_n112.sym} 240 350 0 0 {name=Xdut}
C {lab_pin.sym} 160 360 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 160 380 0 0 {name=l8 sig_type=std_logic lab=gc}
C {lab_pin.sym} 320 360 0 1 {name=l9 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 380 0 1 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 400 0 1 {name=l11 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 420 0 1 {name=l12 sig_type=std_logic lab=x0}
C {lab_pin.sym} 320 440 0 1 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 460 0 1 {name=l14 sig_type=std_logic lab=x2}
C {gnd.sym} 160 400 0 0 {name=l15 lab=0}
T {Bias the cascode gate
GC = cascode_gate_tracking x V(G) + cascode_gate_offset: a tracking of 0 gives a fixed GC} 944 210 0 0 0.3 0.3 {}
C {vcvs.sym} 1144 350 0 0 {name=Egc value="\{cascode_gate_tracking\}"}
C {lab_pin.sym} 1144 320 0 1 {name=l16 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1144 380 0 1 {name=l17 sig_type=std_logic lab=gcb}
C {lab_pin.sym} 1104 330 0 0 {name=l18 sig_type=std_logic lab=ref}
C {gnd.sym} 1104 370 0 0 {name=l19 lab=0}
C {vsource.sym} 1264 350 0 0 {name=Vgc value="\{cascode_gate_offset\}"}
C {lab_pin.sym} 1264 320 0 1 {name=l20 sig_type=std_logic lab=gcb}
C {gnd.sym} 1264 380 0 0 {name=l21 lab=0}
T {Hold outputs at vdd/2
the OTA's output common mode, where its CMFB holds them for symmetric swing} 40 630 0 0 0.3 0.3 {}
C {vsource.sym} 200 770 0 0 {name=Vd1 value="\{vdd/2\}"}
C {lab_pin.sym} 200 740 0 1 {name=l22 sig_type=std_logic lab=d1s}
C {gnd.sym} 200 800 0 0 {name=l23 lab=0}
C {vsource.sym} 360 770 0 0 {name=Vd2 value="\{vdd/2\}"}
C {lab_pin.sym} 360 740 0 1 {name=l24 sig_type=std_logic lab=d2}
C {gnd.sym} 360 800 0 0 {name=l25 lab=0}
T {Step D1 for the output resistance
a 0 V source, swept +-50 mV} 1064 630 0 0 0.3 0.3 {}
C {vsource.sym} 1224 770 0 0 {name=Vstep value="0"}
C {lab_pin.sym} 1224 740 0 1 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1224 800 0 1 {name=l27 sig_type=std_logic lab=d1s}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1

* Sweep D1 over three points
* 0, 1, 2: vdd/2 - 50 mV, vdd/2, vdd/2 + 50 mV; point 1 is the operating point
dc vstep -0.05 0.05 0.05

* Compare branches with the reference
let i0 = i(vm0)[1]
let i1 = -i(vstep)[1]
let i2 = -i(vd2)[1]
let err1_pct = (i1 / i0 - 1) * 100
let err2_pct = (i2 / (2 * i0) - 1) * 100
let ratio_err_pct = abs(err1_pct)
if abs(err2_pct) > ratio_err_pct
  let ratio_err_pct = abs(err2_pct)
end

* Read output resistance at D1
let rout_mohm = 0.1 / (i(vstep)[0] - i(vstep)[2]) / 1e6

* Report saturation margins
* mirror drains X0..X2 (VDS of M0..M2) and the reference cascode's VDS, the one nearest its edge
let vg_v = v(ref)[1]
let vx0_v = v(x0)[1]
let vx1_v = v(x1)[1]
let vx2_v = v(x2)[1]
let vds_c0_v = v(d0)[1] - v(x0)[1]

print err1_pct err2_pct ratio_err_pct rout_mohm vg_v vx0_v vx1_v vx2_v vds_c0_v
.endc"}
