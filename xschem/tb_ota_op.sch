v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="ota_op: DC operating point of ota_fc, its output common mode held by a behavioural CMFB loop
* The bias (ota_input_common_mode, ota_bias_current, ota_output_common_mode) comes from the kit's
* design/<kit>/bench.param, which signoff includes in every run.
* Without a loop on VCMFB the folding sinks' gate floats and no node of the OTA is defined, so a behavioural
* source compares the outputs' mean with ota_output_common_mode and drives VCMFB. The device table
* (show) goes to the log, where benches/ota_op_margin.py reads each device's VDS - VDSAT."}
C {code_shown.sym} -1500 -696 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Read the supply and target for the control block
.csparam supply = \{vdd\}
.csparam output_cm = \{ota_output_common_mode\}"}
C {ota_fc.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
T {Feed the supply
the bias current source hangs off the same node, so i(vdd) counts it too} 500 -140 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {gnd.sym} 660 30 0 0 {name=l10 lab=0}
T {Bias the inputs and IBIAS} 1488 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1648 0 0 0 {name=Vinp value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 1648 -30 0 1 {name=l11 sig_type=std_logic lab=inp}
C {gnd.sym} 1648 30 0 0 {name=l12 lab=0}
C {vsource.sym} 1808 0 0 0 {name=Vinn value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 1808 -30 0 1 {name=l13 sig_type=std_logic lab=inn}
C {gnd.sym} 1808 30 0 0 {name=l14 lab=0}
C {isource.sym} 1968 0 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 1968 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1968 30 0 1 {name=l16 sig_type=std_logic lab=ibias}
T {Hold the output common mode} 40 305 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 200 420 0 0 {name=Bcmfb value="V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / cmfb_swing)"}
C {lab_pin.sym} 200 390 0 1 {name=l17 sig_type=std_logic lab=vcmfb}
C {gnd.sym} 200 450 0 0 {name=l18 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
op

* Read the supply current
* current from VDD with the IBIAS current inside it
let idd_ua = -i(vdd) * 1e6

* Read every node
let vcmfb_v = v(vcmfb)
let tail_v = v(xdut.tail)
let fp_v = v(xdut.fp)
let fn_v = v(xdut.fn)
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
let vbp_v = v(xdut.vbp)
let vbpc_v = v(xdut.vbpc)
let vbnc_v = v(xdut.vbnc)
let ibias_v = v(ibias)
let outp_v = v(outp)
let outn_v = v(outn)
let cm_error_mv = ((v(outp) + v(outn)) / 2 - output_cm) * 1000

* Derive the headroom of each level
* the tail's VSD, the pair's VSD, the folding sinks' VDS, the nfet cascodes' VDS, the pfet cascodes' VSD, the
* output sources' VSD
let tail_vsd_v = supply - v(xdut.tail)
let pair_vsd_v = v(xdut.tail) - max(v(xdut.fp), v(xdut.fn))
let sink_vds_v = min(v(xdut.fp), v(xdut.fn))
let ncascode_vds_v = min(v(outp) - v(xdut.fp), v(outn) - v(xdut.fn))
let pcascode_vsd_v = min(v(xdut.xp) - v(outp), v(xdut.xn) - v(outn))
let source_vsd_v = supply - max(v(xdut.xp), v(xdut.xn))

print idd_ua vcmfb_v tail_v fp_v fn_v xp_v xn_v vbp_v vbpc_v vbnc_v ibias_v outp_v outn_v cm_error_mv
print tail_vsd_v pair_vsd_v sink_vds_v ncascode_vds_v pcascode_vsd_v source_vsd_v

* Write the device table
* one wide block a model, so that each device is one column; ota_op_margin.py reads it. BSIM4
* devices are m instances, PSP devices OSDI n instances, which name the drain current ids and
* the saturation voltage vdss; a show of a kind the netlist lacks finds no device
set width=1000
echo \\"device table begins\\"
show m : id vds vdsat vgs vth gm gds
show n : ids vds vdss vgs vth gm gds
echo \\"device table ends\\"
.endc"}
