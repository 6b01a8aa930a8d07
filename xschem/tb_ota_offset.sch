v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="ota_offset: input-referred offset of the extracted ota_fc, balanced by a servo from the outputs to the inputs
* The bias (ota_input_common_mode, ota_bias_current, ota_output_common_mode) comes from the kit's
* design/<kit>/bench.param, which signoff includes in every run.
* A behavioural DC loop drives VCMFB in place of the switched-capacitor CMFB, so the figure is the OTA's
* own offset."}
C {code_shown.sym} -1500 -715 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set servo gain and swing
* about 1e5 of loop gain with the OTA's gain near 100; the swing limit keeps Newton's early steps in range
.param servo_gain = 1000
.param servo_swing = 0.1

* Set the common-mode loop's gain and swing
* the sinks' gate moves at most 0.4 V either way from the bias diode's voltage
.param cm_gain = 100
.param cm_swing = 0.4

* Read the output common mode for the control block
.csparam output_common_mode = \{ota_output_common_mode\}"}
C {ota_fc.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
T {Supply and bias} 500 -115 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {gnd.sym} 660 30 0 0 {name=l10 lab=0}
C {isource.sym} 820 0 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l12 sig_type=std_logic lab=ibias}
T {Balance the outputs
vid = -K vod about the pair's common mode: INP up drives OUTP up, so the higher output lowers its input} 980 -140 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 1140 0 0 0 {name=Binp value="V = ota_input_common_mode - 0.5 * servo_swing * tanh(servo_gain * (v(outp) - v(outn)) / servo_swing)"}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 sig_type=std_logic lab=inp}
C {gnd.sym} 1140 30 0 0 {name=l14 lab=0}
C {devices/behavioural.sym} 1300 0 0 0 {name=Binn value="V = ota_input_common_mode + 0.5 * servo_swing * tanh(servo_gain * (v(outp) - v(outn)) / servo_swing)"}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=inn}
C {gnd.sym} 1300 30 0 0 {name=l16 lab=0}
T {Hold the output common mode
the sinks pull harder as the outputs rise above it} 40 280 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 200 420 0 0 {name=Bcm value="V = v(ibias) + cm_swing * tanh(cm_gain * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / cm_swing)"}
C {lab_pin.sym} 200 390 0 1 {name=l17 sig_type=std_logic lab=vcmfb}
C {gnd.sym} 200 450 0 0 {name=l18 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
op

* Read offset, signed
* the differential input that balances the outputs; the row's statistic is taken about the mean
let offset_mv = (v(inp) - v(inn)) * 1000

* Report what the loops leave
let vod_residual_mv = (v(outp) - v(outn)) * 1000
let cm_error_mv = ((v(outp) + v(outn)) / 2 - output_common_mode) * 1000
let vcmfb_v = v(vcmfb)

print offset_mv vod_residual_mv cm_error_mv vcmfb_v
.endc"}
