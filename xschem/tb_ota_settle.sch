v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -1100 0 0 {name=TITLE only_toplevel=false place=header value="ota_settle: the first integrator's steps with its own switches, ota_fc with its clocked cmfb_sc and the extracted capcc_int1
* Kit values (ota_input_common_mode, ota_bias_current, ota_output_common_mode, cs2_load_ff, clock_frequency,
* nonoverlap, early_lead, clock_edge_time, peak_input_dbfs, cs1_units, ci1_units) come from the kit's
* design/<kit>/bench.param, which signoff includes in every run.
* The integrator's switches are the extracted cells: switch_top on each Cs1 top plate, to ota_input_common_mode
* on P1E and to the summing node on P2E, and tgate_sw on each Cs1 bottom plate, to the input on P1 and to the DAC
* level on P2. The early phases open the top plates first and close them first. The CMFB runs on P1 and P2.
* Each output drives the second integrator's sampling capacitor Cs2 through its own tgate_sw on P1, as the
* modulator does: while the first integrator integrates, on P2, the second one holds Cs2 at VCM.
* The only ideal switches are the reset ones, open from 1.1 ns on.
* sum_p joins the tops of the P side's Cs1 and Ci1 and drives INN: INP up drives OUTP up, so OUTP's feedback
* returns to INN.
* The bottoms sit at the common mode for warmup_cycles cycles while the CMFB settles. Then come five cycles,
* each sampling an input and integrating it against a DAC level:
*   A: the peak-SNDR input at its positive crest against the low level, the largest step (1.63 VREF
*      differential at -4 dBFS);
*   B: the same with both signs reversed, which brings the output back;
*   C and D: half of the largest step, each sign, with the DAC levels of A and B;
*   E: the negative crest against the low level, after B left the P bottom at VDD: the largest fall of a
*      bottom plate while it samples."}
C {code_shown.sym} -1500 -600 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the clock's timing
* a phase is closed from the start of its rising edge to the end of its fall
.param clock_period = \{1 / clock_frequency\}
.param phase_width = \{clock_period / 2 - nonoverlap - early_lead - 2 * clock_edge_time\}

* Count the cycles
.param warmup_cycles = 8
.param step_time = \{warmup_cycles * clock_period\}
.param input_change = \{step_time - nonoverlap / 2\}
.param dac_change = \{step_time + clock_period / 2 - nonoverlap / 2\}

* Set the steps
* input crest, differential, against the DAC's full reference: VREF is the supply; the half step's input
* makes, against the low DAC level, half of the largest step
.param input_crest = \{pow(10, peak_input_dbfs / 20) * vdd\}
.param half_step_input = \{(input_crest - vdd) / 2\}
.param input_common_mode = \{ota_output_common_mode\}

* Read values for the control block
.csparam clock_period_s = \{clock_period\}
.csparam gap_s = \{nonoverlap\}
.csparam lead_s = \{early_lead\}
.csparam edge_s = \{clock_edge_time\}
.csparam phase_length_s = \{clock_period / 2 - nonoverlap - early_lead\}
.csparam step_start_s = \{step_time\}
.csparam step_v = \{input_crest + vdd\}
.csparam back_step_v = \{vdd - input_crest\}"}
C {code_shown.sym} -1500 100 0 0 {name=MODELS only_toplevel=false place=header value="* Switch the reset
* ideal switches, closed above vdd/2
.model reset_switch SW(vt=\{vdd / 2\} vh=0 ron=10 roff=1e12)"}
T {The OTA, its CMFB and the first array} 40 -115 0 0 0.3 0.3 {}
C {ota_fc.sym} 240 0 0 0 {name=Xota}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 160 50 0 0 {name=l3 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l6 lab=0}
C {lab_pin.sym} 320 10 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=outn}
C {cmfb_sc.sym} 540 0 0 0 {name=Xcmfb}
C {lab_pin.sym} 460 10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 50 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 460 70 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 90 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 110 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 130 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 150 0 0 {name=l16 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 460 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {gnd.sym} 460 190 0 0 {name=l18 lab=0}
C {lab_pin.sym} 620 10 0 1 {name=l19 sig_type=std_logic lab=vcmfb}
C {capcc_int1.sym} 840 0 0 0 {name=Xarray}
C {lab_pin.sym} 760 10 0 0 {name=l20 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 760 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 50 0 0 {name=l22 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 760 70 0 0 {name=l23 sig_type=std_logic lab=outn}
C {gnd.sym} 760 90 0 0 {name=l24 lab=0}
C {lab_pin.sym} 920 10 0 1 {name=l25 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 920 30 0 1 {name=l26 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 920 50 0 1 {name=l27 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 920 70 0 1 {name=l28 sig_type=std_logic lab=sum_n}
T {Load each output with the OTA's design load
the load its phase margin row holds with, which each integrator draws at its outputs} 1100 -415 0 0 0.3 0.3 {}
C {capa.sym} 1260 -250 0 0 {name=Cloadp value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1260 -280 0 1 {name=l29 sig_type=std_logic lab=outp}
C {gnd.sym} 1260 -220 0 0 {name=l30 lab=0}
C {capa.sym} 1420 -250 0 0 {name=Cloadn value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1420 -280 0 1 {name=l31 sig_type=std_logic lab=outn}
C {gnd.sym} 1420 -220 0 0 {name=l32 lab=0}
T {Add the second integrator's sampling capacitor
it samples the output on P1 through its own tgate_sw and sits at VCM on P2, so the output drives it
only while the first integrator holds; its top stays at the OTA's input level} 1100 -115 0 0 0.3 0.3 {}
C {tgate_sw.sym} 1260 0 0 0 {name=X5p}
C {lab_pin.sym} 1180 10 0 0 {name=l33 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1180 30 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1180 50 0 0 {name=l35 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1180 70 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {gnd.sym} 1180 90 0 0 {name=l37 lab=0}
C {lab_pin.sym} 1340 10 0 1 {name=l38 sig_type=std_logic lab=outp}
C {tgate_sw.sym} 1260 250 0 0 {name=X6p}
C {lab_pin.sym} 1180 260 0 0 {name=l39 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1180 280 0 0 {name=l40 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1180 300 0 0 {name=l41 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1180 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {gnd.sym} 1180 340 0 0 {name=l43 lab=0}
C {lab_pin.sym} 1340 260 0 1 {name=l44 sig_type=std_logic lab=vcm}
C {capa.sym} 1460 0 0 0 {name=Cs2p value="\{cs2_load_ff * 1e-15\}"}
C {lab_pin.sym} 1460 -30 0 1 {name=l45 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1460 30 0 1 {name=l46 sig_type=std_logic lab=top_cm}
C {tgate_sw.sym} 1660 0 0 0 {name=X5n}
C {lab_pin.sym} 1580 10 0 0 {name=l47 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1580 30 0 0 {name=l48 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1580 50 0 0 {name=l49 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1580 70 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {gnd.sym} 1580 90 0 0 {name=l51 lab=0}
C {lab_pin.sym} 1740 10 0 1 {name=l52 sig_type=std_logic lab=outn}
C {tgate_sw.sym} 1660 250 0 0 {name=X6n}
C {lab_pin.sym} 1580 260 0 0 {name=l53 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1580 280 0 0 {name=l54 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 300 0 0 {name=l55 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1580 320 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {gnd.sym} 1580 340 0 0 {name=l57 lab=0}
C {lab_pin.sym} 1740 260 0 1 {name=l58 sig_type=std_logic lab=vcm}
C {capa.sym} 1860 0 0 0 {name=Cs2n value="\{cs2_load_ff * 1e-15\}"}
C {lab_pin.sym} 1860 -30 0 1 {name=l59 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1860 30 0 1 {name=l60 sig_type=std_logic lab=top_cm}
T {Supply, bias and common modes} 2080 -115 0 0 0.3 0.3 {}
C {vsource.sym} 2240 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 2240 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {gnd.sym} 2240 30 0 0 {name=l62 lab=0}
C {isource.sym} 2400 0 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 2400 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 30 0 1 {name=l64 sig_type=std_logic lab=ibias}
C {vsource.sym} 2560 0 0 0 {name=Vcm value="\{ota_output_common_mode\}"}
C {lab_pin.sym} 2560 -30 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {gnd.sym} 2560 30 0 0 {name=l66 lab=0}
C {vsource.sym} 2720 0 0 0 {name=Vtop value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 2720 -30 0 1 {name=l67 sig_type=std_logic lab=top_cm}
C {gnd.sym} 2720 30 0 0 {name=l68 lab=0}
T {Clock the four phases
each early phase leads its phase by early_lead at both edges; a phase opens nonoverlap before the
other phase's early one closes, edge end to edge start} 40 360 0 0 0.3 0.3 {}
C {vsource.sym} 200 500 0 0 {name=Vp1e value="PULSE(0 \{vdd\} 0 \{clock_edge_time\} \{clock_edge_time\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 200 470 0 1 {name=l69 sig_type=std_logic lab=p1e}
C {gnd.sym} 200 530 0 0 {name=l70 lab=0}
C {vsource.sym} 360 500 0 0 {name=Vp1 value="PULSE(0 \{vdd\} \{early_lead\} \{clock_edge_time\} \{clock_edge_time\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 360 470 0 1 {name=l71 sig_type=std_logic lab=p1}
C {gnd.sym} 360 530 0 0 {name=l72 lab=0}
C {vsource.sym} 520 500 0 0 {name=Vp2e value="PULSE(0 \{vdd\} \{clock_period / 2\} \{clock_edge_time\} \{clock_edge_time\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 520 470 0 1 {name=l73 sig_type=std_logic lab=p2e}
C {gnd.sym} 520 530 0 0 {name=l74 lab=0}
C {vsource.sym} 680 500 0 0 {name=Vp2 value="PULSE(0 \{vdd\} \{clock_period / 2 + early_lead\} \{clock_edge_time\} \{clock_edge_time\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 680 470 0 1 {name=l75 sig_type=std_logic lab=p2}
C {gnd.sym} 680 530 0 0 {name=l76 lab=0}
C {devices/behavioural.sym} 840 500 0 0 {name=Bp1b value="V = vdd - v(p1)"}
C {lab_pin.sym} 840 470 0 1 {name=l77 sig_type=std_logic lab=p1b}
C {gnd.sym} 840 530 0 0 {name=l78 lab=0}
C {devices/behavioural.sym} 1000 500 0 0 {name=Bp2b value="V = vdd - v(p2)"}
C {lab_pin.sym} 1000 470 0 1 {name=l79 sig_type=std_logic lab=p2b}
C {gnd.sym} 1000 530 0 0 {name=l80 lab=0}
T {Apply the five inputs, one a cycle
each changes in the gap before phase 1} 1436 360 0 0 0.3 0.3 {}
C {vsource.sym} 1596 500 0 0 {name=Vinp value="PWL(0 \{input_common_mode\}
+ \{input_change\} \{input_common_mode\} \{input_change + clock_edge_time\} \{input_common_mode + input_crest / 2\}
+ \{input_change + 1 * clock_period\} \{input_common_mode + input_crest / 2\} \{input_change + 1 * clock_period + clock_edge_time\} \{input_common_mode - input_crest / 2\}
+ \{input_change + 2 * clock_period\} \{input_common_mode - input_crest / 2\} \{input_change + 2 * clock_period + clock_edge_time\} \{input_common_mode + half_step_input / 2\}
+ \{input_change + 3 * clock_period\} \{input_common_mode + half_step_input / 2\} \{input_change + 3 * clock_period + clock_edge_time\} \{input_common_mode - half_step_input / 2\}
+ \{input_change + 4 * clock_period\} \{input_common_mode - half_step_input / 2\} \{input_change + 4 * clock_period + clock_edge_time\} \{input_common_mode - input_crest / 2\})"}
C {lab_pin.sym} 1596 470 0 1 {name=l81 sig_type=std_logic lab=in_p}
C {gnd.sym} 1596 530 0 0 {name=l82 lab=0}
C {vsource.sym} 1756 500 0 0 {name=Vinn value="PWL(0 \{input_common_mode\}
+ \{input_change\} \{input_common_mode\} \{input_change + clock_edge_time\} \{input_common_mode - input_crest / 2\}
+ \{input_change + 1 * clock_period\} \{input_common_mode - input_crest / 2\} \{input_change + 1 * clock_period + clock_edge_time\} \{input_common_mode + input_crest / 2\}
+ \{input_change + 2 * clock_period\} \{input_common_mode + input_crest / 2\} \{input_change + 2 * clock_period + clock_edge_time\} \{input_common_mode - half_step_input / 2\}
+ \{input_change + 3 * clock_period\} \{input_common_mode - half_step_input / 2\} \{input_change + 3 * clock_period + clock_edge_time\} \{input_common_mode + half_step_input / 2\}
+ \{input_change + 4 * clock_period\} \{input_common_mode + half_step_input / 2\} \{input_change + 4 * clock_period + clock_edge_time\} \{input_common_mode + input_crest / 2\})"}
C {lab_pin.sym} 1756 470 0 1 {name=l83 sig_type=std_logic lab=in_n}
C {gnd.sym} 1756 530 0 0 {name=l84 lab=0}
T {Set the DAC level against each input
it changes in the gap before phase 2: the P side to VSS for the steps that raise VOUTP - VOUTN} 40 710 0 0 0.3 0.3 {}
C {vsource.sym} 200 850 0 0 {name=Vdacp value="PWL(0 \{input_common_mode\}
+ \{dac_change\} \{input_common_mode\} \{dac_change + clock_edge_time\} 0
+ \{dac_change + 1 * clock_period\} 0 \{dac_change + 1 * clock_period + clock_edge_time\} \{vdd\}
+ \{dac_change + 2 * clock_period\} \{vdd\} \{dac_change + 2 * clock_period + clock_edge_time\} 0
+ \{dac_change + 3 * clock_period\} 0 \{dac_change + 3 * clock_period + clock_edge_time\} \{vdd\}
+ \{dac_change + 4 * clock_period\} \{vdd\} \{dac_change + 4 * clock_period + clock_edge_time\} 0)"}
C {lab_pin.sym} 200 820 0 1 {name=l85 sig_type=std_logic lab=dac_p}
C {gnd.sym} 200 880 0 0 {name=l86 lab=0}
C {vsource.sym} 360 850 0 0 {name=Vdacn value="PWL(0 \{input_common_mode\}
+ \{dac_change\} \{input_common_mode\} \{dac_change + clock_edge_time\} \{vdd\}
+ \{dac_change + 1 * clock_period\} \{vdd\} \{dac_change + 1 * clock_period + clock_edge_time\} 0
+ \{dac_change + 2 * clock_period\} 0 \{dac_change + 2 * clock_period + clock_edge_time\} \{vdd\}
+ \{dac_change + 3 * clock_period\} \{vdd\} \{dac_change + 3 * clock_period + clock_edge_time\} 0
+ \{dac_change + 4 * clock_period\} 0 \{dac_change + 4 * clock_period + clock_edge_time\} \{vdd\})"}
C {lab_pin.sym} 360 820 0 1 {name=l87 sig_type=std_logic lab=dac_n}
C {gnd.sym} 360 880 0 0 {name=l88 lab=0}
T {Switch the sampling capacitors with the integrator's own switches
top plates on the early phases, bottom plates on the late ones; a 0 V source on each top-plate switch's
far side reads the charge the switch passes while it is open} 40 1060 0 0 0.3 0.3 {}
C {switch_top.sym} 240 1200 0 0 {name=X1p}
C {lab_pin.sym} 160 1210 0 0 {name=l89 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 160 1230 0 0 {name=l90 sig_type=std_logic lab=p1e}
C {gnd.sym} 160 1250 0 0 {name=l91 lab=0}
C {lab_pin.sym} 320 1210 0 1 {name=l92 sig_type=std_logic lab=open1_p}
C {vsource.sym} 440 1200 0 0 {name=Vopen1p value="0"}
C {lab_pin.sym} 440 1170 0 1 {name=l93 sig_type=std_logic lab=open1_p}
C {lab_pin.sym} 440 1230 0 1 {name=l94 sig_type=std_logic lab=top_cm}
C {switch_top.sym} 640 1200 0 0 {name=X2p}
C {lab_pin.sym} 560 1210 0 0 {name=l95 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 560 1230 0 0 {name=l96 sig_type=std_logic lab=p2e}
C {gnd.sym} 560 1250 0 0 {name=l97 lab=0}
C {lab_pin.sym} 720 1210 0 1 {name=l98 sig_type=std_logic lab=open2_p}
C {vsource.sym} 840 1200 0 0 {name=Vopen2p value="0"}
C {lab_pin.sym} 840 1170 0 1 {name=l99 sig_type=std_logic lab=open2_p}
C {lab_pin.sym} 840 1230 0 1 {name=l100 sig_type=std_logic lab=sum_p}
C {tgate_sw.sym} 1040 1200 0 0 {name=X3p}
C {lab_pin.sym} 960 1210 0 0 {name=l101 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 960 1230 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 960 1250 0 0 {name=l103 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 960 1270 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {gnd.sym} 960 1290 0 0 {name=l105 lab=0}
C {lab_pin.sym} 1120 1210 0 1 {name=l106 sig_type=std_logic lab=in_p}
C {tgate_sw.sym} 1340 1200 0 0 {name=X4p}
C {lab_pin.sym} 1260 1210 0 0 {name=l107 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 1260 1230 0 0 {name=l108 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1260 1250 0 0 {name=l109 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1260 1270 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {gnd.sym} 1260 1290 0 0 {name=l111 lab=0}
C {lab_pin.sym} 1420 1210 0 1 {name=l112 sig_type=std_logic lab=dac_p}
C {switch_top.sym} 240 1450 0 0 {name=X1n}
C {lab_pin.sym} 160 1460 0 0 {name=l113 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 160 1480 0 0 {name=l114 sig_type=std_logic lab=p1e}
C {gnd.sym} 160 1500 0 0 {name=l115 lab=0}
C {lab_pin.sym} 320 1460 0 1 {name=l116 sig_type=std_logic lab=open1_n}
C {vsource.sym} 440 1450 0 0 {name=Vopen1n value="0"}
C {lab_pin.sym} 440 1420 0 1 {name=l117 sig_type=std_logic lab=open1_n}
C {lab_pin.sym} 440 1480 0 1 {name=l118 sig_type=std_logic lab=top_cm}
C {switch_top.sym} 640 1450 0 0 {name=X2n}
C {lab_pin.sym} 560 1460 0 0 {name=l119 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 560 1480 0 0 {name=l120 sig_type=std_logic lab=p2e}
C {gnd.sym} 560 1500 0 0 {name=l121 lab=0}
C {lab_pin.sym} 720 1460 0 1 {name=l122 sig_type=std_logic lab=open2_n}
C {vsource.sym} 840 1450 0 0 {name=Vopen2n value="0"}
C {lab_pin.sym} 840 1420 0 1 {name=l123 sig_type=std_logic lab=open2_n}
C {lab_pin.sym} 840 1480 0 1 {name=l124 sig_type=std_logic lab=sum_n}
C {tgate_sw.sym} 1040 1450 0 0 {name=X3n}
C {lab_pin.sym} 960 1460 0 0 {name=l125 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 960 1480 0 0 {name=l126 sig_type=std_logic lab=p1}
C {lab_pin.sym} 960 1500 0 0 {name=l127 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 960 1520 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {gnd.sym} 960 1540 0 0 {name=l129 lab=0}
C {lab_pin.sym} 1120 1460 0 1 {name=l130 sig_type=std_logic lab=in_n}
C {tgate_sw.sym} 1340 1450 0 0 {name=X4n}
C {lab_pin.sym} 1260 1460 0 0 {name=l131 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 1260 1480 0 0 {name=l132 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1260 1500 0 0 {name=l133 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1260 1520 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {gnd.sym} 1260 1540 0 0 {name=l135 lab=0}
C {lab_pin.sym} 1420 1460 0 1 {name=l136 sig_type=std_logic lab=dac_n}
T {Release the floating nodes after the operating point
a reset switch, closed for the first nanosecond, holds each summing node at the pair's common mode and
VCMFB at the sinks' bias, so the CMFB's capacitors start with their steady charge; it is the only ideal switch} 40 1685 0 0 0.3 0.3 {}
C {vsource.sym} 200 1850 0 0 {name=Vreset value="PWL(0 \{vdd\} 1n \{vdd\} 1.1n 0)"}
C {lab_pin.sym} 200 1820 0 1 {name=l137 sig_type=std_logic lab=reset}
C {gnd.sym} 200 1880 0 0 {name=l138 lab=0}
C {switch_ngspice.sym} 400 1850 0 0 {name=Srsump model=reset_switch device_model=""}
C {lab_pin.sym} 400 1820 0 1 {name=l139 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 400 1880 0 1 {name=l140 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 360 1850 0 0 {name=l141 sig_type=std_logic lab=reset}
C {gnd.sym} 360 1870 0 0 {name=l142 lab=0}
C {switch_ngspice.sym} 560 1850 0 0 {name=Srsumn model=reset_switch device_model=""}
C {lab_pin.sym} 560 1820 0 1 {name=l143 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 560 1880 0 1 {name=l144 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 520 1850 0 0 {name=l145 sig_type=std_logic lab=reset}
C {gnd.sym} 520 1870 0 0 {name=l146 lab=0}
C {switch_ngspice.sym} 720 1850 0 0 {name=Srcmfb model=reset_switch device_model=""}
C {lab_pin.sym} 720 1820 0 1 {name=l147 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 720 1880 0 1 {name=l148 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 1850 0 0 {name=l149 sig_type=std_logic lab=reset}
C {gnd.sym} 680 1870 0 0 {name=l150 lab=0}
C {code_shown.sym} 3200 -1100 0 0 {name=INITIAL only_toplevel=false value="* Start the outputs at the common mode
* without uic, so the operating point holds them there
.ic v(outp)=\{ota_output_common_mode\} v(outn)=\{ota_output_common_mode\}"}
C {code_shown.sym} 3200 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1

* Run the warm-up and the five steps
* steps of at most 0.5 ns, about a thirtieth of the loop's time constant (16 ns at tt, make settle-check)
let stop_time = step_start_s + 5 * clock_period_s
tran 0.2n $&stop_time 0 0.5n

* Take the differential output and its slope
let vod = v(outp) - v(outn)
let slope = deriv(vod)

* List each step's ideal change
* Cs1/Ci1 from the unit counts times the input less the DAC level, differential
let ratio = cs1_units / ci1_units
let ideal = vector(5)
let ideal[0] = ratio * step_v
let ideal[1] = -ratio * step_v
let ideal[2] = ratio * step_v / 2
let ideal[3] = -ratio * step_v / 2
let ideal[4] = ratio * back_step_v

* Read each step from the end of its sampling to the end of its integrating phase
* from the end of P1's fall, every sampling switch open, to the start of P2E's fall: the DAC level changes
* in between and kicks the floating plates through the open switches, which is part of the step; each
* step's figure below is signed, positive where the output moved further than the ideal
let errors = vector(5)
let step = 0
while step < 5
  let sample_end = step_start_s + step * clock_period_s + clock_period_s / 2 - gap_s
  let phase_end = sample_end + gap_s + phase_length_s - edge_s
  meas tran vod_before find vod at=$&sample_end
  meas tran vod_after find vod at=$&phase_end
  let errors[step] = (vod_after - vod_before - ideal[step]) / abs(ideal[step]) * 100
  let step = step + 1
end
let err_a_pct = errors[0]
let err_b_pct = -errors[1]
let err_c_pct = errors[2]
let err_d_pct = -errors[3]
let err_e_pct = errors[4]

* Keep the worse largest step
let settle_err_pct = abs(err_a_pct)
if abs(err_b_pct) > settle_err_pct
  let settle_err_pct = abs(err_b_pct)
end

* Take the step-dependent error
* the error at the largest step less the error at half of it, each the mean of its two signs: a charge that
* every cycle adds whatever the step, an offset, reads in per cent with opposite signs for the two signs of a
* step and twice as large at half the step, and the mean removes it; the sign difference is printed as
* step_even_pct
let step_nonlin_pct = abs((err_a_pct + err_b_pct) / 2 - (err_c_pct + err_d_pct) / 2)
let step_even_pct = abs(err_a_pct - err_b_pct) / 2
if abs(err_c_pct - err_d_pct) / 2 > step_even_pct
  let step_even_pct = abs(err_c_pct - err_d_pct) / 2
end

* Find the least top-plate and summing-node voltages
* from the first step's sampling phase to the end, both sides
meas tran top_p_min min v(csp_t) from=$&step_start_s to=$&stop_time
meas tran top_n_min min v(csn_t) from=$&step_start_s to=$&stop_time
meas tran sum_p_min min v(sum_p) from=$&step_start_s to=$&stop_time
meas tran sum_n_min min v(sum_n) from=$&step_start_s to=$&stop_time
let top_min_v = top_p_min
if top_n_min < top_min_v
  let top_min_v = top_n_min
end
let sum_min_v = sum_p_min
if sum_n_min < sum_min_v
  let sum_min_v = sum_n_min
end

* Sum the charge each open top-plate switch passes, fC
* the P1E switch over each phase 2 and the P2E switch over each phase 1, from the end of its gate's fall
* to the start of its rise; the largest of the twenty
let open_charge_fc = 0
let step = 0
while step < 5
  let cycle_start = step_start_s + step * clock_period_s
  let open1_from = cycle_start + clock_period_s / 2 - gap_s - lead_s
  let open1_to = cycle_start + clock_period_s
  let open2_from = cycle_start - gap_s - lead_s
  let open2_to = cycle_start + clock_period_s / 2
  meas tran q1p integ i(vopen1p) from=$&open1_from to=$&open1_to
  meas tran q1n integ i(vopen1n) from=$&open1_from to=$&open1_to
  meas tran q2p integ i(vopen2p) from=$&open2_from to=$&open2_to
  meas tran q2n integ i(vopen2n) from=$&open2_from to=$&open2_to
  if abs(q1p) * 1e15 > open_charge_fc
    let open_charge_fc = abs(q1p) * 1e15
  end
  if abs(q1n) * 1e15 > open_charge_fc
    let open_charge_fc = abs(q1n) * 1e15
  end
  if abs(q2p) * 1e15 > open_charge_fc
    let open_charge_fc = abs(q2p) * 1e15
  end
  if abs(q2n) * 1e15 > open_charge_fc
    let open_charge_fc = abs(q2n) * 1e15
  end
  let step = step + 1
end

* Read the steepest slope of either largest step, V/us
* from 5 ns after the bottom plates' switches close, early_lead into the phase: the plates' first charge
* sharing kicks the outputs within about 2 ns; it is no slew
let phase_start_a = step_start_s + clock_period_s / 2
let phase_end_a = phase_start_a + phase_length_s - edge_s
let phase_start_b = phase_start_a + clock_period_s
let phase_end_b = phase_end_a + clock_period_s
let slew_from_a = phase_start_a + lead_s + 5e-9
let slew_from_b = phase_start_b + lead_s + 5e-9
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

* Time each largest step to within 0.1 % of its change
* against the output at the phase's end: the last time the output stood further from it than 0.1 % of the
* ideal change. That end value is taken as final only if the output moved less than the tolerance over the
* phase's last tenth; otherwise it never got there, settle_reached is 0 and settle_ns is the phase's length
meas tran vod_end_a find vod at=$&phase_end_a
meas tran vod_end_b find vod at=$&phase_end_b
let tolerance = 1e-3 * ideal[0]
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
let step_change_v = ideal[0]
meas tran vod_start_v find vod at=$&phase_start_a
let vcmfb_v = v(vcmfb)[length(vod) - 1]

print settle_err_pct step_nonlin_pct step_even_pct top_min_v sum_min_v open_charge_fc
print err_a_pct err_b_pct err_c_pct err_d_pct err_e_pct
print slew_vus settle_ns settle_reached settle_a_ns settle_b_ns step_change_v vod_start_v vcmfb_v
.endc"}
