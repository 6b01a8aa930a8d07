v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="ota_loop: loop gain of ota_fc in the first integrator's integrating phase, by Tian's method, differential
* The bias, the unit counts and the load come from the kit's design/<kit>/bench.param, which signoff
* includes in every run.
* The first array capcc_int1 closes the loop: the tops of Cs1 and Ci1 of a side are its summing node on
* one OTA input, the Ci1 bottoms hang on the opposite OTA output (INP up drives OUTP up, so OUTN comes back
* to INP), the Cs1 bottoms sit at AC ground (the DAC's reference) and each output drives ota_load_ff.
* The loop is broken at the outputs: a voltage probe in series between each OTA output (oa) and its network
* (ob), and a current probe into each OTA output, both sides antisymmetric. One run injects voltage, one
* current; Tv = -v(oa)/v(ob) and Ti = i(into oa)/i(into ob), both differential, give
* T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the break.
* Either run alone gives the feedback factor with the OTA's own input on the summing nodes, since the
* network sees v(ob) whatever drives it; it is read where that run's own gain (Tv or Ti) is T, so that the
* OTA swings as in the closed loop. A second copy of the array, driven as in capcc_beta.sp, gives the
* array's own feedback factor beside it, and a third, its tops held at ground, its feedback capacitance Ci."}
C {code_shown.sym} -1500 -563 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Set the differential DC servo
* 10 V/V through a 10 s filter and 1e14 H summing-node paths: inductors, which hold each summing node at
* its bias at DC whatever current the OTA's gates draw (PSP devices draw tens of pA, which a
* 10 Tohm path turned into volts), and resonate with the node near 0.013 Hz; at 10 Hz each path's admittance
* is 2e-6 of the node's and the servo adds under 2e-4 of T; the bench measures what both paths cost
.param servo_gain = 10
.param servo_swing = 0.3
.param servo_tau = 10
.param dc_path_henry = 1e14

* Read values for the control block
.csparam supply = \{vdd\}
.csparam dc_path = \{dc_path_henry\}"}
C {ota_fc.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
T {Close the integrating phase
side P's summing node is INP, fed back from OUTN} 500 -140 0 0 0.3 0.3 {}
C {capcc_int1.sym} 700 0 0 0 {name=Xarr}
C {lab_pin.sym} 780 10 0 1 {name=l9 sig_type=std_logic lab=sum_p}
C {gnd.sym} 620 10 0 0 {name=l10 lab=0}
C {lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=ob_n}
C {lab_pin.sym} 780 50 0 1 {name=l13 sig_type=std_logic lab=sum_n}
C {gnd.sym} 620 50 0 0 {name=l14 lab=0}
C {lab_pin.sym} 780 70 0 1 {name=l15 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 620 70 0 0 {name=l16 sig_type=std_logic lab=ob_p}
C {gnd.sym} 620 90 0 0 {name=l17 lab=0}
T {Load each output} 1200 -115 0 0 0.3 0.3 {}
C {capa.sym} 1360 0 0 0 {name=Clp value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1360 -30 0 1 {name=l18 sig_type=std_logic lab=ob_p}
C {gnd.sym} 1360 30 0 0 {name=l19 lab=0}
C {capa.sym} 1520 0 0 0 {name=Cln value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 sig_type=std_logic lab=ob_n}
C {gnd.sym} 1520 30 0 0 {name=l21 lab=0}
T {Break the loop at the outputs} 40 305 0 0 0.3 0.3 {}
C {vsource.sym} 200 420 0 0 {name=Vzp value="dc 0 ac 0.5"}
C {lab_pin.sym} 200 390 0 1 {name=l22 sig_type=std_logic lab=ob_p}
C {lab_pin.sym} 200 450 0 1 {name=l23 sig_type=std_logic lab=oa_p}
C {vsource.sym} 360 420 0 0 {name=Vzn value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 360 390 0 1 {name=l24 sig_type=std_logic lab=ob_n}
C {lab_pin.sym} 360 450 0 1 {name=l25 sig_type=std_logic lab=oa_n}
C {isource.sym} 520 420 0 0 {name=Izp value="dc 0 ac 0"}
C {gnd.sym} 520 390 2 0 {name=l26 lab=0}
C {lab_pin.sym} 520 450 0 1 {name=l27 sig_type=std_logic lab=oa_p}
C {isource.sym} 680 420 0 0 {name=Izn value="dc 0 ac 0 180"}
C {gnd.sym} 680 390 2 0 {name=l28 lab=0}
C {lab_pin.sym} 680 450 0 1 {name=l29 sig_type=std_logic lab=oa_n}
T {Feed the supply and bias} 840 305 0 0 0.3 0.3 {}
C {vsource.sym} 1000 420 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 1000 390 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {gnd.sym} 1000 450 0 0 {name=l31 lab=0}
C {isource.sym} 1160 420 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 1160 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 450 0 1 {name=l33 sig_type=std_logic lab=ibias}
T {Hold the output common mode} 1320 305 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 1480 420 0 0 {name=Bcmfb value="V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(oa_p) + v(oa_n)) / 2 - ota_output_common_mode) / cmfb_swing)"}
C {lab_pin.sym} 1480 390 0 1 {name=l34 sig_type=std_logic lab=vcmfb}
C {gnd.sym} 1480 450 0 0 {name=l35 lab=0}
T {Hold the differential output at the target
the servo moves the summing nodes' DC about ota_input_common_mode through their DC paths; it senses the
network side of the break, so that its own path is part of the T measured (sensed on the OTA side, it
would close a loop the probe does not break and take about 3 % off T at 10 Hz)} 40 580 0 0 0.3 0.3 {}
C {vsource.sym} 200 770 0 0 {name=Vtarget value="dc 0"}
C {lab_pin.sym} 200 740 0 1 {name=l36 sig_type=std_logic lab=target}
C {gnd.sym} 200 800 0 0 {name=l37 lab=0}
C {devices/behavioural.sym} 360 770 0 0 {name=Bservo value="V = servo_swing * tanh(servo_gain * (v(target) - v(ob_p) + v(ob_n)) / servo_swing)"}
C {lab_pin.sym} 360 740 0 1 {name=l38 sig_type=std_logic lab=servo_raw}
C {gnd.sym} 360 800 0 0 {name=l39 lab=0}
C {res.sym} 520 770 0 0 {name=Rservo value="1e6 noisy=0"}
C {lab_pin.sym} 520 740 0 1 {name=l40 sig_type=std_logic lab=servo_raw}
C {lab_pin.sym} 520 800 0 1 {name=l41 sig_type=std_logic lab=servo}
C {capa.sym} 680 770 0 0 {name=Cservo value="\{servo_tau / 1e6\}"}
C {lab_pin.sym} 680 740 0 1 {name=l42 sig_type=std_logic lab=servo}
C {gnd.sym} 680 800 0 0 {name=l43 lab=0}
C {devices/behavioural.sym} 840 770 0 0 {name=Bbias_p value="V = ota_input_common_mode + v(servo) / 2"}
C {lab_pin.sym} 840 740 0 1 {name=l44 sig_type=std_logic lab=bias_p}
C {gnd.sym} 840 800 0 0 {name=l45 lab=0}
C {devices/behavioural.sym} 1000 770 0 0 {name=Bbias_n value="V = ota_input_common_mode - v(servo) / 2"}
C {lab_pin.sym} 1000 740 0 1 {name=l46 sig_type=std_logic lab=bias_n}
C {gnd.sym} 1000 800 0 0 {name=l47 lab=0}
C {ind.sym} 1160 770 0 0 {name=Ldc_p value="\{dc_path_henry\}"}
C {lab_pin.sym} 1160 740 0 1 {name=l48 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1160 800 0 1 {name=l49 sig_type=std_logic lab=bias_p}
C {ind.sym} 1320 770 0 0 {name=Ldc_n value="\{dc_path_henry\}"}
C {lab_pin.sym} 1320 740 0 1 {name=l50 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1320 800 0 1 {name=l51 sig_type=std_logic lab=bias_n}
T {Drive a second array as capcc_beta.sp does} 40 1005 0 0 0.3 0.3 {}
C {capcc_int1.sym} 240 1120 0 0 {name=Xref}
C {lab_pin.sym} 320 1130 0 1 {name=l52 sig_type=std_logic lab=ref_p}
C {gnd.sym} 160 1130 0 0 {name=l53 lab=0}
C {lab_pin.sym} 320 1150 0 1 {name=l54 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 160 1150 0 0 {name=l55 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 320 1170 0 1 {name=l56 sig_type=std_logic lab=ref_n}
C {gnd.sym} 160 1170 0 0 {name=l57 lab=0}
C {lab_pin.sym} 320 1190 0 1 {name=l58 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 160 1190 0 0 {name=l59 sig_type=std_logic lab=ref_op}
C {gnd.sym} 160 1210 0 0 {name=l60 lab=0}
C {vsource.sym} 500 1120 0 0 {name=Vref_op value="dc 0 ac 0.5"}
C {lab_pin.sym} 500 1090 0 1 {name=l61 sig_type=std_logic lab=ref_op}
C {gnd.sym} 500 1150 0 0 {name=l62 lab=0}
C {vsource.sym} 660 1120 0 0 {name=Vref_on value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 660 1090 0 1 {name=l63 sig_type=std_logic lab=ref_on}
C {gnd.sym} 660 1150 0 0 {name=l64 lab=0}
C {res.sym} 820 1120 0 0 {name=Rref_p value="1e12"}
C {lab_pin.sym} 820 1090 0 1 {name=l65 sig_type=std_logic lab=ref_p}
C {gnd.sym} 820 1150 0 0 {name=l66 lab=0}
C {res.sym} 980 1120 0 0 {name=Rref_n value="1e12"}
C {lab_pin.sym} 980 1090 0 1 {name=l67 sig_type=std_logic lab=ref_n}
C {gnd.sym} 980 1150 0 0 {name=l68 lab=0}
T {Hold a third array's tops at ground
the currents of Vcal_p and Vcal_n over the drive give Ci, with every coupling between top and bottom} 40 1305 0 0 0.3 0.3 {}
C {capcc_int1.sym} 240 1420 0 0 {name=Xcal}
C {lab_pin.sym} 320 1430 0 1 {name=l69 sig_type=std_logic lab=cal_p}
C {gnd.sym} 160 1430 0 0 {name=l70 lab=0}
C {lab_pin.sym} 320 1450 0 1 {name=l71 sig_type=std_logic lab=cal_p}
C {lab_pin.sym} 160 1450 0 0 {name=l72 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 320 1470 0 1 {name=l73 sig_type=std_logic lab=cal_n}
C {gnd.sym} 160 1470 0 0 {name=l74 lab=0}
C {lab_pin.sym} 320 1490 0 1 {name=l75 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 160 1490 0 0 {name=l76 sig_type=std_logic lab=ref_op}
C {gnd.sym} 160 1510 0 0 {name=l77 lab=0}
C {vsource.sym} 500 1420 0 0 {name=Vcal_p value="dc 0"}
C {lab_pin.sym} 500 1390 0 1 {name=l78 sig_type=std_logic lab=cal_p}
C {gnd.sym} 500 1450 0 0 {name=l79 lab=0}
C {vsource.sym} 660 1420 0 0 {name=Vcal_n value="dc 0"}
C {lab_pin.sym} 660 1390 0 1 {name=l80 sig_type=std_logic lab=cal_n}
C {gnd.sym} 660 1450 0 0 {name=l81 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1

* Inject voltage at the centre
ac dec 40 1 1e9
let tv = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))

* Inject current at the centre
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 40 1 1e9
let ib = i(vzn) - i(vzp)
let ti = (1 - ib) / ib

* Combine the two runs
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t) * 180 / pi
meas ac t10 find tmag at = 10
meas ac ugf when tmag = 1 cross = 1
meas ac phase_ugf find tphase when tmag = 1 cross = 1

* Measure T at 10 Hz with both feedback factors and Ci, then with the DC paths 100 times weaker
* at 10 Hz Tv is T, so the voltage run holds the loop's own state; each feedback factor stays complex,
* since v(ob) turns towards 90 degrees above the OTA's pole and a ratio of real parts then reads the
* quadrature part as beta
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_strong = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
let beta_ota_c = (v(sum_p) - v(sum_n)) / (v(ob_n) - v(ob_p))
let beta_array_c = (v(ref_p) - v(ref_n)) / (v(ref_on) - v(ref_op))
let ci_run = imag((i(vcal_p) - i(vcal_n)) / (v(ref_on) - v(ref_op))) / (2 * pi * real(frequency))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_strong = i(vzn) - i(vzp)
let ti_strong = (1 - ib_strong) / ib_strong
let t_strong = (ac3.tv_strong * ti_strong - 1) / (ac3.tv_strong + ti_strong + 2)
let weak_henry = dc_path * 100
alter ldc_p = $&weak_henry
alter ldc_n = $&weak_henry
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_weak = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_weak = i(vzn) - i(vzp)
let ti_weak = (1 - ib_weak) / ib_weak
let t_weak = (ac5.tv_weak * ti_weak - 1) / (ac5.tv_weak + ti_weak + 2)
let strong_henry = dc_path
alter ldc_p = $&strong_henry
alter ldc_n = $&strong_henry

* Move the output to +0.6 vdd
let target_high = 0.6 * supply
alter vtarget dc = $&target_high
op
let vod_high = v(ob_p) - v(ob_n)
set vod_high = \\"$&vod_high\\"
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_high = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
let beta_high_c = (v(sum_p) - v(sum_n)) / (v(ob_n) - v(ob_p))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_high = i(vzn) - i(vzp)
let ti_high = (1 - ib_high) / ib_high
let t_high = (ac7.tv_high * ti_high - 1) / (ac7.tv_high + ti_high + 2)

* Move the output to -0.6 vdd
let target_low = -0.6 * supply
alter vtarget dc = $&target_low
op
let vod_low = v(ob_p) - v(ob_n)
set vod_low = \\"$&vod_low\\"
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_low = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
let beta_low_c = (v(sum_p) - v(sum_n)) / (v(ob_n) - v(ob_p))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_low = i(vzn) - i(vzp)
let ti_low = (1 - ib_low) / ib_low
let t_low = (ac9.tv_low * ti_low - 1) / (ac9.tv_low + ti_low + 2)

* Measure both feedback factors at the loop's unity-gain frequency, in the current run
* the settling happens there; Ti is near T but Tv far above it, since the voltage run leaves the OTA's output
* swinging as if unloaded, which keeps its folding node and the pair's gate-drain capacitance as at 10 Hz
alter vtarget dc = 0
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
let f_ugf = ac2.ugf
ac lin 1 $&f_ugf $&f_ugf
let beta_ota_c = (v(sum_p) - v(sum_n)) / (v(ob_n) - v(ob_p))
let beta_array_c = (v(ref_p) - v(ref_n)) / (v(ref_on) - v(ref_op))

* Gather the figures in this plot
* figures of an earlier plot print with its name and are not judged; every ac run also leaves an op plot,
* so the two DC outputs come through variables; each feedback factor is that of the capacitances alone,
* 1 / real(1/beta), which leaves out any loss; the DC paths' inductance adds 2e-6 to real(1/beta) at 10 Hz
let beta_ota = 1 / real(1 / ac3.beta_ota_c)
let beta_array = 1 / real(1 / ac3.beta_array_c)
let beta_ota_ugf = 1 / real(1 / ac11.beta_ota_c)
let beta_ideal = ci1_units / (ci1_units + cs1_units)
let beta_ota_ratio = beta_ota / beta_ideal
let loop_gain_db = 20 * log10(ac2.t10)
let ugf_mhz = ac2.ugf / 1e6
let pm_deg = 180 + ac2.phase_ugf
let dc_gain_db = 20 * log10(ac2.t10 / beta_ota)
let dc_path_cost_pct = 100 * mag(ac4.t_strong - ac6.t_weak) / mag(ac6.t_weak)
let vod_high_v = $vod_high
let vod_low_v = $vod_low
let beta_high = 1 / real(1 / ac7.beta_high_c)
let beta_low = 1 / real(1 / ac9.beta_low_c)
let gain_high_db = 20 * log10(mag(ac8.t_high) / beta_high)
let gain_low_db = 20 * log10(mag(ac10.t_low) / beta_low)
let gain_06_db = gain_high_db
if gain_low_db < gain_high_db
  let gain_06_db = gain_low_db
end

* Derive the OTA's input on each summing node at both frequencies
* 1/beta is the node's total over the feedback capacitance Ci, so the OTA adds Ci real(1/beta_ota - 1/beta_array)
let ci_ff = 1e15 * ac3.ci_run
let ota_input_lf_ff = ci_ff * real(1 / ac3.beta_ota_c - 1 / ac3.beta_array_c)
let ota_input_ff = ci_ff * real(1 / ac11.beta_ota_c - 1 / ac11.beta_array_c)

print loop_gain_db ugf_mhz pm_deg beta_ota beta_array beta_ota_ratio beta_ota_ugf dc_gain_db dc_path_cost_pct
print ci_ff ota_input_ff ota_input_lf_ff
print vod_high_v vod_low_v beta_high beta_low gain_high_db gain_low_db gain_06_db
.endc"}
