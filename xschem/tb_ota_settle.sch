v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="ota_settle: the first integrator's largest step, ota_fc with its clocked cmfb_sc and the extracted capcc_int1
* Kit values (ota_input_common_mode, ota_bias_current, ota_output_common_mode, ota_load_ff, clock_frequency,
* nonoverlap, peak_input_dbfs, cs1_units, ci1_units) come from the kit's design/<kit>/bench.param, which
* signoff includes in every run.
* The integrator's own switches are ideal (S elements, 10 ohm on, 1 Tohm off), so the figures are the OTA's,
* its CMFB's and the array's; the CMFB's switches are its own transistors.
* sum_p joins the tops of the P side's Cs1 and Ci1 and drives INN: INP up drives OUTP up, so OUTP's feedback
* returns to INN. Each Cs1 top is held at ota_input_common_mode in phase 1 and joins its summing node in phase 2.
* Each Cs1 bottom takes the input in phase 1 and the DAC reference in phase 2.
* The bottoms sit at the common mode for warmup_cycles cycles while the CMFB settles. Cycle warmup_cycles
* then samples the peak-SNDR input at its crest and integrates it against the opposite DAC level, the
* largest step (1.63 VREF differential at -4 dBFS). The next cycle does the same with both signs reversed,
* which brings the output back."}
C {code_shown.sym} -1500 -563 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the clock's timing
* each phase lasts half a period less the gap, from the middle of its rising edge to the middle of its fall
.param clock_period = \{1 / clock_frequency\}
.param clock_edge = 1n
.param phase_width = \{clock_period / 2 - nonoverlap - clock_edge\}
.param phase_length = \{clock_period / 2 - nonoverlap\}

* Count the cycles
.param warmup_cycles = 8
.param step_time = \{warmup_cycles * clock_period\}

* Set the largest step
* input crest, differential, against the DAC's full reference: VREF is the supply
.param input_crest = \{pow(10, peak_input_dbfs / 20) * vdd\}
.param input_common_mode = \{ota_output_common_mode\}

* Read values for the control block
.csparam clock_period_s = \{clock_period\}
.csparam phase_length_s = \{phase_length\}
.csparam edge_s = \{clock_edge\}
.csparam gap_s = \{nonoverlap\}
.csparam step_start_s = \{step_time\}
.csparam step_v = \{input_crest + vdd\}"}
C {code_shown.sym} -1500 -36 0 0 {name=MODELS only_toplevel=false place=header value="* Switch the sampling capacitors
* ideal switches, closed above vdd/2 on their phase
.model phase_switch SW(vt=\{vdd / 2\} vh=0 ron=10 roff=1e12)"}
T {The OTA, its CMFB and the first array} 40 -115 0 0 0.3 0.3 {}
C {ota_fc.sym} 240 0 0 0 {name=Xota}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
C {cmfb_sc.sym} 540 0 0 0 {name=Xcmfb}
C {lab_pin.sym} 460 10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 10 0 1 {name=l11 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 460 50 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 90 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 110 0 0 {name=l15 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 130 0 0 {name=l16 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 150 0 0 {name=l17 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 460 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {gnd.sym} 460 190 0 0 {name=l19 lab=0}
C {capcc_int1.sym} 840 0 0 0 {name=Xarray}
C {lab_pin.sym} 920 10 0 1 {name=l20 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 760 10 0 0 {name=l21 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 760 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 50 0 1 {name=l24 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 760 50 0 0 {name=l25 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 920 70 0 1 {name=l26 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 760 70 0 0 {name=l27 sig_type=std_logic lab=outn}
C {gnd.sym} 760 90 0 0 {name=l28 lab=0}
T {Load each output} 1100 -115 0 0 0.3 0.3 {}
C {capa.sym} 1260 0 0 0 {name=Cloadp value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1260 -30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {gnd.sym} 1260 30 0 0 {name=l30 lab=0}
C {capa.sym} 1420 0 0 0 {name=Cloadn value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=outn}
C {gnd.sym} 1420 30 0 0 {name=l32 lab=0}
T {Supply, bias and common modes} 1580 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1740 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 1740 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {gnd.sym} 1740 30 0 0 {name=l34 lab=0}
C {isource.sym} 1900 0 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 1900 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 30 0 1 {name=l36 sig_type=std_logic lab=ibias}
C {vsource.sym} 2060 0 0 0 {name=Vcm value="\{ota_output_common_mode\}"}
C {lab_pin.sym} 2060 -30 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {gnd.sym} 2060 30 0 0 {name=l38 lab=0}
C {vsource.sym} 2220 0 0 0 {name=Vtop value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 2220 -30 0 1 {name=l39 sig_type=std_logic lab=top_cm}
C {gnd.sym} 2220 30 0 0 {name=l40 lab=0}
T {Clock the phases
P1 rises first; the gap between one phase's fall and the other's rise is nonoverlap, edge middle to middle} 40 360 0 0 0.3 0.3 {}
C {vsource.sym} 200 500 0 0 {name=Vp1 value="PULSE(0 \{vdd\} \{nonoverlap / 2\} \{clock_edge\} \{clock_edge\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 200 470 0 1 {name=l41 sig_type=std_logic lab=p1}
C {gnd.sym} 200 530 0 0 {name=l42 lab=0}
C {vsource.sym} 360 500 0 0 {name=Vp2 value="PULSE(0 \{vdd\} \{clock_period / 2 + nonoverlap / 2\} \{clock_edge\} \{clock_edge\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 360 470 0 1 {name=l43 sig_type=std_logic lab=p2}
C {gnd.sym} 360 530 0 0 {name=l44 lab=0}
C {devices/behavioural.sym} 520 500 0 0 {name=Bp1b value="V = vdd - v(p1)"}
C {lab_pin.sym} 520 470 0 1 {name=l45 sig_type=std_logic lab=p1b}
C {gnd.sym} 520 530 0 0 {name=l46 lab=0}
C {devices/behavioural.sym} 680 500 0 0 {name=Bp2b value="V = vdd - v(p2)"}
C {lab_pin.sym} 680 470 0 1 {name=l47 sig_type=std_logic lab=p2b}
C {gnd.sym} 680 530 0 0 {name=l48 lab=0}
T {Apply the input, one cycle each sign
it changes at the cycle's start, in the gap before phase 1} 1436 360 0 0 0.3 0.3 {}
C {vsource.sym} 1596 500 0 0 {name=Vinp value="PWL(0 \{input_common_mode\} \{step_time\} \{input_common_mode\}
+ \{step_time + clock_edge\} \{input_common_mode + input_crest / 2\}
+ \{step_time + clock_period\} \{input_common_mode + input_crest / 2\}
+ \{step_time + clock_period + clock_edge\} \{input_common_mode - input_crest / 2\}
+ \{step_time + 2 * clock_period\} \{input_common_mode - input_crest / 2\}
+ \{step_time + 2 * clock_period + clock_edge\} \{input_common_mode\})"}
C {lab_pin.sym} 1596 470 0 1 {name=l49 sig_type=std_logic lab=in_p}
C {gnd.sym} 1596 530 0 0 {name=l50 lab=0}
C {vsource.sym} 1756 500 0 0 {name=Vinn value="PWL(0 \{input_common_mode\} \{step_time\} \{input_common_mode\}
+ \{step_time + clock_edge\} \{input_common_mode - input_crest / 2\}
+ \{step_time + clock_period\} \{input_common_mode - input_crest / 2\}
+ \{step_time + clock_period + clock_edge\} \{input_common_mode + input_crest / 2\}
+ \{step_time + 2 * clock_period\} \{input_common_mode + input_crest / 2\}
+ \{step_time + 2 * clock_period + clock_edge\} \{input_common_mode\})"}
C {lab_pin.sym} 1756 470 0 1 {name=l51 sig_type=std_logic lab=in_n}
C {gnd.sym} 1756 530 0 0 {name=l52 lab=0}
T {Set the DAC against the input
it changes at the middle of the cycle, in the gap before phase 2: P side to VSS while the input is positive} 40 710 0 0 0.3 0.3 {}
C {vsource.sym} 200 850 0 0 {name=Vdacp value="PWL(0 \{input_common_mode\} \{step_time + clock_period / 2\} \{input_common_mode\}
+ \{step_time + clock_period / 2 + clock_edge\} 0
+ \{step_time + 1.5 * clock_period\} 0
+ \{step_time + 1.5 * clock_period + clock_edge\} \{vdd\})"}
C {lab_pin.sym} 200 820 0 1 {name=l53 sig_type=std_logic lab=dac_p}
C {gnd.sym} 200 880 0 0 {name=l54 lab=0}
C {vsource.sym} 360 850 0 0 {name=Vdacn value="PWL(0 \{input_common_mode\} \{step_time + clock_period / 2\} \{input_common_mode\}
+ \{step_time + clock_period / 2 + clock_edge\} \{vdd\}
+ \{step_time + 1.5 * clock_period\} \{vdd\}
+ \{step_time + 1.5 * clock_period + clock_edge\} 0)"}
C {lab_pin.sym} 360 820 0 1 {name=l55 sig_type=std_logic lab=dac_n}
C {gnd.sym} 360 880 0 0 {name=l56 lab=0}
T {Switch the sampling capacitors
ideal switches, closed above vdd/2 on their phase} 40 1060 0 0 0.3 0.3 {}
C {switch_ngspice.sym} 240 1200 0 0 {name=S1p model=phase_switch device_model=""}
C {lab_pin.sym} 240 1170 0 1 {name=l57 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 240 1230 0 1 {name=l58 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 200 1200 0 0 {name=l59 sig_type=std_logic lab=p1}
C {gnd.sym} 200 1220 0 0 {name=l60 lab=0}
C {switch_ngspice.sym} 400 1200 0 0 {name=S2p model=phase_switch device_model=""}
C {lab_pin.sym} 400 1170 0 1 {name=l61 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 400 1230 0 1 {name=l62 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 360 1200 0 0 {name=l63 sig_type=std_logic lab=p2}
C {gnd.sym} 360 1220 0 0 {name=l64 lab=0}
C {switch_ngspice.sym} 560 1200 0 0 {name=S3p model=phase_switch device_model=""}
C {lab_pin.sym} 560 1170 0 1 {name=l65 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 560 1230 0 1 {name=l66 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 520 1200 0 0 {name=l67 sig_type=std_logic lab=p1}
C {gnd.sym} 520 1220 0 0 {name=l68 lab=0}
C {switch_ngspice.sym} 720 1200 0 0 {name=S4p model=phase_switch device_model=""}
C {lab_pin.sym} 720 1170 0 1 {name=l69 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 720 1230 0 1 {name=l70 sig_type=std_logic lab=dac_p}
C {lab_pin.sym} 680 1200 0 0 {name=l71 sig_type=std_logic lab=p2}
C {gnd.sym} 680 1220 0 0 {name=l72 lab=0}
C {switch_ngspice.sym} 880 1200 0 0 {name=S1n model=phase_switch device_model=""}
C {lab_pin.sym} 880 1170 0 1 {name=l73 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 880 1230 0 1 {name=l74 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 840 1200 0 0 {name=l75 sig_type=std_logic lab=p1}
C {gnd.sym} 840 1220 0 0 {name=l76 lab=0}
C {switch_ngspice.sym} 1040 1200 0 0 {name=S2n model=phase_switch device_model=""}
C {lab_pin.sym} 1040 1170 0 1 {name=l77 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 1040 1230 0 1 {name=l78 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1000 1200 0 0 {name=l79 sig_type=std_logic lab=p2}
C {gnd.sym} 1000 1220 0 0 {name=l80 lab=0}
C {switch_ngspice.sym} 1200 1200 0 0 {name=S3n model=phase_switch device_model=""}
C {lab_pin.sym} 1200 1170 0 1 {name=l81 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 1200 1230 0 1 {name=l82 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1160 1200 0 0 {name=l83 sig_type=std_logic lab=p1}
C {gnd.sym} 1160 1220 0 0 {name=l84 lab=0}
C {switch_ngspice.sym} 1360 1200 0 0 {name=S4n model=phase_switch device_model=""}
C {lab_pin.sym} 1360 1170 0 1 {name=l85 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 1360 1230 0 1 {name=l86 sig_type=std_logic lab=dac_n}
C {lab_pin.sym} 1320 1200 0 0 {name=l87 sig_type=std_logic lab=p2}
C {gnd.sym} 1320 1220 0 0 {name=l88 lab=0}
T {Release the floating nodes after the operating point
a reset switch, closed for the first nanosecond, holds each summing node at the pair's common mode and
VCMFB at the sinks' bias, so the CMFB's capacitors start with their steady charge} 40 1385 0 0 0.3 0.3 {}
C {vsource.sym} 200 1550 0 0 {name=Vreset value="PWL(0 \{vdd\} 1n \{vdd\} 1.1n 0)"}
C {lab_pin.sym} 200 1520 0 1 {name=l89 sig_type=std_logic lab=reset}
C {gnd.sym} 200 1580 0 0 {name=l90 lab=0}
C {switch_ngspice.sym} 400 1550 0 0 {name=Srsump model=phase_switch device_model=""}
C {lab_pin.sym} 400 1520 0 1 {name=l91 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 400 1580 0 1 {name=l92 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 360 1550 0 0 {name=l93 sig_type=std_logic lab=reset}
C {gnd.sym} 360 1570 0 0 {name=l94 lab=0}
C {switch_ngspice.sym} 560 1550 0 0 {name=Srsumn model=phase_switch device_model=""}
C {lab_pin.sym} 560 1520 0 1 {name=l95 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 560 1580 0 1 {name=l96 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 520 1550 0 0 {name=l97 sig_type=std_logic lab=reset}
C {gnd.sym} 520 1570 0 0 {name=l98 lab=0}
C {switch_ngspice.sym} 720 1550 0 0 {name=Srcmfb model=phase_switch device_model=""}
C {lab_pin.sym} 720 1520 0 1 {name=l99 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 720 1580 0 1 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 1550 0 0 {name=l101 sig_type=std_logic lab=reset}
C {gnd.sym} 680 1570 0 0 {name=l102 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=INITIAL only_toplevel=false value="* Start the outputs at the common mode
* without uic, so the operating point holds them there
.ic v(outp)=\{ota_output_common_mode\} v(outn)=\{ota_output_common_mode\}"}
C {code_shown.sym} 2700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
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
.endc"}
