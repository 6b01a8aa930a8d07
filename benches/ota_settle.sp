ota_settle: the first integrator's largest step, ota_fc with its clocked cmfb_sc and the extracted capcc_int1
* Plain ngspice deck standing in for an xschem schematic. Kit values (ota_input_common_mode, ota_bias_current,
* ota_output_common_mode, ota_load_ff, clock_frequency, nonoverlap, peak_input_dbfs, cs1_units, ci1_units)
* come from the kit's design/<kit>/bench.param, which signoff includes in every run.
* The integrator's own switches are ideal (S elements, 10 ohm on, 1 Tohm off), so the figures are the OTA's,
* its CMFB's and the array's; the CMFB's switches are its own transistors.
* sum_p joins the tops of the P side's Cs1 and Ci1 and drives INN: INP up drives OUTP up, so OUTP's feedback
* returns to INN. Each Cs1 top is held at ota_input_common_mode in phase 1 and joins its summing node in phase 2.
* Each Cs1 bottom takes the input in phase 1 and the DAC reference in phase 2.
* The bottoms sit at the common mode for warmup_cycles cycles while the CMFB settles. Cycle warmup_cycles
* then samples the peak-SNDR input at its crest and integrates it against the opposite DAC level, the
* largest step (1.63 VREF differential at -4 dBFS). The next cycle does the same with both signs reversed,
* which brings the output back.

* Set the clock's timing
* each phase lasts half a period less the gap, from the middle of its rising edge to the middle of its fall
.param clock_period = {1 / clock_frequency}
.param clock_edge = 1n
.param phase_width = {clock_period / 2 - nonoverlap - clock_edge}
.param phase_length = {clock_period / 2 - nonoverlap}

* Count the cycles
.param warmup_cycles = 8
.param step_time = {warmup_cycles * clock_period}

* Set the largest step
* input crest, differential, against the DAC's full reference: VREF is the supply
.param input_crest = {pow(10, peak_input_dbfs / 20) * vdd}
.param input_common_mode = {ota_output_common_mode}

* Read values for the control block
.csparam clock_period_s = {clock_period}
.csparam phase_length_s = {phase_length}
.csparam edge_s = {clock_edge}
.csparam gap_s = {nonoverlap}
.csparam step_start_s = {step_time}
.csparam step_v = {input_crest + vdd}

* The OTA, its CMFB and the first array
Xota sum_n sum_p outp outn vcmfb ibias vdd 0 ota_fc
Xcmfb outp outn vcmfb vcm ibias p1 p1b p2 p2b vdd 0 cmfb_sc
Xarray csp_t csp_b sum_p outp csn_t csn_b sum_n outn 0 capcc_int1

* Load each output
Cloadp outp 0 {ota_load_ff * 1e-15}
Cloadn outn 0 {ota_load_ff * 1e-15}

* Supply, bias and common modes
Vsup vdd 0 {vdd}
Ibias vdd ibias {ota_bias_current}
Vcm vcm 0 {ota_output_common_mode}
Vtop top_cm 0 {ota_input_common_mode}

* Clock the phases
* P1 rises first; the gap between one phase's fall and the other's rise is nonoverlap, edge middle to middle
Vp1 p1 0 PULSE(0 {vdd} {nonoverlap / 2} {clock_edge} {clock_edge} {phase_width} {clock_period})
Vp2 p2 0 PULSE(0 {vdd} {clock_period / 2 + nonoverlap / 2} {clock_edge} {clock_edge} {phase_width} {clock_period})
Bp1b p1b 0 V = vdd - v(p1)
Bp2b p2b 0 V = vdd - v(p2)

* Apply the input, one cycle each sign
* it changes at the cycle's start, in the gap before phase 1
Vinp in_p 0 PWL(0 {input_common_mode} {step_time} {input_common_mode}
+ {step_time + clock_edge} {input_common_mode + input_crest / 2}
+ {step_time + clock_period} {input_common_mode + input_crest / 2}
+ {step_time + clock_period + clock_edge} {input_common_mode - input_crest / 2}
+ {step_time + 2 * clock_period} {input_common_mode - input_crest / 2}
+ {step_time + 2 * clock_period + clock_edge} {input_common_mode})
Vinn in_n 0 PWL(0 {input_common_mode} {step_time} {input_common_mode}
+ {step_time + clock_edge} {input_common_mode - input_crest / 2}
+ {step_time + clock_period} {input_common_mode - input_crest / 2}
+ {step_time + clock_period + clock_edge} {input_common_mode + input_crest / 2}
+ {step_time + 2 * clock_period} {input_common_mode + input_crest / 2}
+ {step_time + 2 * clock_period + clock_edge} {input_common_mode})

* Set the DAC against the input
* it changes at the middle of the cycle, in the gap before phase 2: P side to VSS while the input is positive
Vdacp dac_p 0 PWL(0 {input_common_mode} {step_time + clock_period / 2} {input_common_mode}
+ {step_time + clock_period / 2 + clock_edge} 0
+ {step_time + 1.5 * clock_period} 0
+ {step_time + 1.5 * clock_period + clock_edge} {vdd})
Vdacn dac_n 0 PWL(0 {input_common_mode} {step_time + clock_period / 2} {input_common_mode}
+ {step_time + clock_period / 2 + clock_edge} {vdd}
+ {step_time + 1.5 * clock_period} {vdd}
+ {step_time + 1.5 * clock_period + clock_edge} 0)

* Switch the sampling capacitors
* ideal switches, closed above vdd/2 on their phase
.model phase_switch SW(vt={vdd / 2} vh=0 ron=10 roff=1e12)
S1p csp_t top_cm p1 0 phase_switch
S2p csp_t sum_p p2 0 phase_switch
S3p csp_b in_p p1 0 phase_switch
S4p csp_b dac_p p2 0 phase_switch
S1n csn_t top_cm p1 0 phase_switch
S2n csn_t sum_n p2 0 phase_switch
S3n csn_b in_n p1 0 phase_switch
S4n csn_b dac_n p2 0 phase_switch

* Release the floating nodes after the operating point
* a reset switch, closed for the first nanosecond, holds each summing node at the pair's common mode and
* VCMFB at the sinks' bias, so the CMFB's capacitors start with their steady charge
Vreset reset 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Srsump sum_p top_cm reset 0 phase_switch
Srsumn sum_n top_cm reset 0 phase_switch
Srcmfb vcmfb ibias reset 0 phase_switch

* Start the outputs at the common mode
* without uic, so the operating point holds them there
.ic v(outp)={ota_output_common_mode} v(outn)={ota_output_common_mode}

.control
set num_threads=1

* Run the warm-up and both steps
* steps of at most 0.5 ns, about a thirtieth of the loop's time constant (16 ns at tt, make settle-check)
let stop_time = step_start_s + 2 * clock_period_s
tran 0.2n $&stop_time 0 0.5n

* Take the differential output and its slope
let vod = v(outp) - v(outn)
let slope = deriv(vod)

* Find both integrating phases
* each from the middle of P2's rising edge to the start of its fall
let phase_start_a = step_start_s + clock_period_s / 2 + gap_s / 2 + edge_s / 2
let phase_end_a = phase_start_a + phase_length_s - edge_s / 2
let phase_start_b = phase_start_a + clock_period_s
let phase_end_b = phase_end_a + clock_period_s

* Read the output before and after each phase
* before: as P2 starts to rise, its switches still open
let before_a = phase_start_a - edge_s
let before_b = phase_start_b - edge_s
meas tran vod_before_a find vod at=$&before_a
meas tran vod_end_a find vod at=$&phase_end_a
meas tran vod_before_b find vod at=$&before_b
meas tran vod_end_b find vod at=$&phase_end_b

* Compare each change with the ideal
* positive input against the negative DAC level raises the differential output by Cs1/Ci1 x the step
let ideal_change = cs1_units / ci1_units * step_v
let change_a = vod_end_a - vod_before_a
let change_b = vod_end_b - vod_before_b
let err_a_pct = (change_a - ideal_change) / ideal_change * 100
let err_b_pct = (-change_b - ideal_change) / ideal_change * 100

* Keep the worse step
let settle_err_pct = abs(err_a_pct)
if abs(err_b_pct) > settle_err_pct
  let settle_err_pct = abs(err_b_pct)
end

* Read the steepest slope of either step, V/us
* from 5 ns into the phase: the ideal switches kick the outputs through the summing nodes at once, and that
* feedthrough dies out within about 2 ns; it is no slew
let slew_from_a = phase_start_a + 5e-9
let slew_from_b = phase_start_b + 5e-9
meas tran slope_max_a max slope from=$&slew_from_a to=$&phase_end_a
meas tran slope_min_a min slope from=$&slew_from_a to=$&phase_end_a
meas tran slope_max_b max slope from=$&slew_from_b to=$&phase_end_b
meas tran slope_min_b min slope from=$&slew_from_b to=$&phase_end_b
let slew_vus = abs(slope_max_a)
if abs(slope_min_a) > slew_vus
  let slew_vus = abs(slope_min_a)
end
if abs(slope_max_b) > slew_vus
  let slew_vus = abs(slope_max_b)
end
if abs(slope_min_b) > slew_vus
  let slew_vus = abs(slope_min_b)
end
let slew_vus = slew_vus / 1e6

* Time each step to within 0.1 % of its change
* against the output at the phase's end: the last time the output stood further from it than 0.1 % of the
* ideal change. That end value is taken as final only if the output moved less than the tolerance over the
* phase's last tenth; otherwise it never got there, settle_reached is 0 and settle_ns is the phase's length
let tolerance = 1e-3 * ideal_change
let distance_a = abs(vod - vod_end_a)
let distance_b = abs(vod - vod_end_b)
let tail_start_a = phase_end_a - phase_length_s / 10
let tail_start_b = phase_end_b - phase_length_s / 10
meas tran vod_tail_a find vod at=$&tail_start_a
meas tran vod_tail_b find vod at=$&tail_start_b
meas tran cross_a when distance_a=$&tolerance cross=last from=$&phase_start_a to=$&phase_end_a
meas tran cross_b when distance_b=$&tolerance cross=last from=$&phase_start_b to=$&phase_end_b
let settle_a_ns = (cross_a - phase_start_a) * 1e9
let settle_b_ns = (cross_b - phase_start_b) * 1e9
let settle_reached = 1
if abs(vod_end_a - vod_tail_a) > tolerance
  let settle_reached = 0
end
if abs(vod_end_b - vod_tail_b) > tolerance
  let settle_reached = 0
end
let settle_ns = settle_a_ns
if settle_b_ns > settle_ns
  let settle_ns = settle_b_ns
end
if settle_reached = 0
  let settle_ns = phase_length_s * 1e9
end

* Report the steps' own figures
let step_change_v = ideal_change
let vod_start_v = vod_before_a
let vcmfb_v = v(vcmfb)[length(vod) - 1]

print settle_err_pct err_a_pct err_b_pct slew_vus settle_ns settle_reached settle_a_ns settle_b_ns step_change_v vod_start_v vcmfb_v
.endc
.end
