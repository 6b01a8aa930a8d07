ota_op: DC operating point of ota_fc, its output common mode held by a behavioural CMFB loop
* Plain ngspice deck standing in for an xschem schematic. The bias (ota_input_common_mode, ota_bias_current,
* ota_output_common_mode) comes from the kit's design/<kit>/bench.param, which signoff includes in every run.
* Without a loop on VCMFB the folding sinks' gate floats and no node of the OTA is defined, so a behavioural
* source compares the outputs' mean with ota_output_common_mode and drives VCMFB. The device table
* (show) goes to the log, where benches/ota_op_margin.py reads each device's VDS - VDSAT.

* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Read the supply and target for the control block
.csparam supply = {vdd}
.csparam output_cm = {ota_output_common_mode}

Xdut inp inn outp outn vcmfb ibias vdd 0 ota_fc

* Feed the supply
* the bias current source hangs off the same node, so i(vdd) counts it too
Vdd vdd 0 {vdd}

* Bias the inputs and IBIAS
Vinp inp 0 {ota_input_common_mode}
Vinn inn 0 {ota_input_common_mode}
Ibias vdd ibias {ota_bias_current}

* Hold the output common mode
Bcmfb vcmfb 0 V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / cmfb_swing)

.control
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
* one wide block a model, so that each device is one column; ota_op_margin.py reads it
set width=1000
echo "device table begins"
show m : id vds vdsat vgs vth gm gds
echo "device table ends"
.endc
.end
