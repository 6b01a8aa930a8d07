ota_offset: input-referred offset of the extracted ota_fc, balanced by a servo from the outputs to the inputs
* Plain ngspice deck standing in for an xschem schematic. The bias (ota_input_common_mode, ota_bias_current,
* ota_output_common_mode) comes from the kit's design/<kit>/bench.param, which signoff includes in every run.
* A behavioural DC loop drives VCMFB in place of the switched-capacitor CMFB, so the figure is the OTA's
* own offset.

* Set servo gain and swing
* about 1e5 of loop gain with the OTA's gain near 100; the swing limit keeps Newton's early steps in range
.param servo_gain = 1000
.param servo_swing = 0.1

* Set the common-mode loop's gain and swing
* the sinks' gate moves at most 0.4 V either way from the bias diode's voltage
.param cm_gain = 100
.param cm_swing = 0.4

* Read the output common mode for the control block
.csparam output_common_mode = {ota_output_common_mode}

Xdut inp inn outp outn vcmfb ibias vdd 0 ota_fc

* Supply and bias
Vsup vdd 0 {vdd}
Ibias vdd ibias {ota_bias_current}

* Balance the outputs
* vid = -K vod about the pair's common mode: INP up drives OUTP up, so the higher output lowers its input
Binp inp 0 V = ota_input_common_mode - 0.5 * servo_swing * tanh(servo_gain * (v(outp) - v(outn)) / servo_swing)
Binn inn 0 V = ota_input_common_mode + 0.5 * servo_swing * tanh(servo_gain * (v(outp) - v(outn)) / servo_swing)

* Hold the output common mode
* the sinks pull harder as the outputs rise above it
Bcm vcmfb 0 V = v(ibias) + cm_swing * tanh(cm_gain * ((v(outp) + v(outn)) / 2 - ota_output_common_mode) / cm_swing)

.control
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
.endc
.end
