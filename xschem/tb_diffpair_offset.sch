v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -400 -700 0 0 {name=TITLE only_toplevel=false place=header value="diffpair_offset: input-referred offset of the extracted diffpair_in, balanced by a servo on the gates
* The bias (pair_common_mode, pair_tail_current, pair_drain_drop) comes from the kit's
* design/<kit>/bench.param, which signoff includes in every run."}
C {code_shown.sym} -400 -500 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set servo gain in V/A
* about 2000 of loop gain with the pair's gm near 0.2 mS
.param servo_gain = 1e7

* Hold servo swing to +-0.1 V
* with no limit Newton found gates at tens of volts, balanced by tunnelling current
.param servo_swing = 0.1"}
T {Pair under test} -80 -130 0 0 0.3 0.3 {}
C {diffpair_in.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} 80 10 0 1 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=db}
C {lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=ga}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=gb}
C {lab_pin.sym} 80 50 0 1 {name=l5 sig_type=std_logic lab=s}
C {gnd.sym} -80 50 0 0 {name=l6 lab=0}
T {Hold drains at the folding nodes; i(vda) = -I(DA)} 260 -130 0 0 0.3 0.3 {}
C {vsource.sym} 300 0 0 0 {name=Vda value="\{vdd - pair_drain_drop\}"}
C {lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=da}
C {gnd.sym} 300 30 0 0 {name=l8 lab=0}
C {vsource.sym} 450 0 0 0 {name=Vdb value="\{vdd - pair_drain_drop\}"}
C {lab_pin.sym} 450 -30 0 1 {name=l9 sig_type=std_logic lab=db}
C {gnd.sym} 450 30 0 0 {name=l10 lab=0}
T {Bias the tail} 600 -130 0 0 0.3 0.3 {}
C {isource.sym} 650 0 0 0 {name=Itail value="\{pair_tail_current\}"}
C {lab_pin.sym} 650 -30 0 1 {name=l11 sig_type=std_logic lab=s}
C {gnd.sym} 650 30 0 0 {name=l12 lab=0}
T {Balance the drain currents: the side with more current gets the lower gate} -80 170 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 0 300 0 0 {name=Bga value="V = pair_common_mode + 0.5 * servo_swing * tanh(servo_gain * (i(vda) - i(vdb)) / servo_swing)"}
C {lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=ga}
C {gnd.sym} 0 330 0 0 {name=l14 lab=0}
C {devices/behavioural.sym} 0 500 0 0 {name=Bgb value="V = pair_common_mode - 0.5 * servo_swing * tanh(servo_gain * (i(vda) - i(vdb)) / servo_swing)"}
C {lab_pin.sym} 0 470 0 1 {name=l15 sig_type=std_logic lab=gb}
C {gnd.sym} 0 530 0 0 {name=l16 lab=0}
C {code_shown.sym} 900 -500 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
op

* Read offset, signed
* the row's statistic is taken about the mean of the samples
let offset_mv = (v(ga) - v(gb)) * 1000

* Report what the servo leaves
* unbalanced current as a share of one side's
let imbalance_ppm = abs(i(vda) - i(vdb)) / abs(i(vda)) * 1e6

* Report headroom
let tail_v = v(s)
let pair_vds_v = v(da) - v(s)

print offset_mv imbalance_ppm tail_v pair_vds_v
.endc"}
