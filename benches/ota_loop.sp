ota_loop: loop gain of ota_fc in the first integrator's integrating phase, by Tian's method, differential
* Plain ngspice deck standing in for an xschem schematic. The bias, the unit counts and the load come from
* the kit's design/<kit>/bench.param, which signoff includes in every run.
* The first array capcc_int1 closes the loop: the tops of Cs1 and Ci1 of a side are its summing node on
* one OTA input, the Ci1 bottoms hang on the opposite OTA output (INP up drives OUTP up, so OUTN comes back
* to INP), the Cs1 bottoms sit at AC ground (the DAC's reference) and each output drives ota_load_ff.
* The loop is broken at the outputs: a voltage probe in series between each OTA output (oa) and its network
* (ob), and a current probe into each OTA output, both sides antisymmetric. One run injects voltage, one
* current; Tv = -v(oa)/v(ob) and Ti = i(into oa)/i(into ob), both differential, give
* T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the break.
* The voltage run alone gives the feedback factor with the OTA's own input on the summing nodes, since
* the network sees v(ob) whatever drives it. A second copy of the array, driven as in capcc_beta.sp, gives
* the array's own feedback factor beside it.

* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Set the differential DC servo
* 10 V/V through a 10 s filter and the 10 Tohm summing-node paths: its own loop crosses unity near 1 Hz
* and adds about 2e-5 of T at 10 Hz; the bench measures what both paths cost
.param servo_gain = 10
.param servo_swing = 0.3
.param servo_tau = 10
.param dc_path_ohm = 1e13

* Read values for the control block
.csparam supply = {vdd}
.csparam dc_path = {dc_path_ohm}
.csparam unit_ff = {int1_unit_ff}

Xdut sum_p sum_n oa_p oa_n vcmfb ibias vdd 0 ota_fc

* Close the integrating phase
* side P's summing node is INP, fed back from OUTN
Xarr sum_p 0 sum_p ob_n sum_n 0 sum_n ob_p 0 capcc_int1

* Load each output
Clp ob_p 0 {ota_load_ff * 1e-15}
Cln ob_n 0 {ota_load_ff * 1e-15}

* Break the loop at the outputs
Vzp ob_p oa_p dc 0 ac 0.5
Vzn ob_n oa_n dc 0 ac 0.5 180
Izp 0 oa_p dc 0 ac 0
Izn 0 oa_n dc 0 ac 0 180

* Feed the supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias {ota_bias_current}

* Hold the output common mode
Bcmfb vcmfb 0 V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(oa_p) + v(oa_n)) / 2 - ota_output_common_mode) / cmfb_swing)

* Hold the differential output at the target
* the servo moves the summing nodes' DC about ota_input_common_mode through their DC paths; it senses the
* network side of the break, so that its own path is part of the T measured (sensed on the OTA side, it
* would close a loop the probe does not break and take about 3 % off T at 10 Hz)
Vtarget target 0 dc 0
Bservo servo_raw 0 V = servo_swing * tanh(servo_gain * (v(target) - v(ob_p) + v(ob_n)) / servo_swing)
Rservo servo_raw servo 1e6 noisy=0
Cservo servo 0 {servo_tau / 1e6}
Bbias_p bias_p 0 V = ota_input_common_mode + v(servo) / 2
Bbias_n bias_n 0 V = ota_input_common_mode - v(servo) / 2
Rdc_p sum_p bias_p {dc_path_ohm} noisy=0
Rdc_n sum_n bias_n {dc_path_ohm} noisy=0

* Drive a second array as capcc_beta.sp does
Xref ref_p 0 ref_p ref_on ref_n 0 ref_n ref_op 0 capcc_int1
Vref_op ref_op 0 dc 0 ac 0.5
Vref_on ref_on 0 dc 0 ac 0.5 180
Rref_p ref_p 0 1e12
Rref_n ref_n 0 1e12

.control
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

* Measure both feedback factors at 100 kHz
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 1e5 1e5
let beta_ota_run = real(v(sum_p) - v(sum_n)) / real(v(ob_n) - v(ob_p))
let beta_array_run = real(v(ref_p) - v(ref_n)) / real(v(ref_on) - v(ref_op))

* Measure T at 10 Hz, then with the DC paths 100 times weaker
ac lin 1 10 10
let tv_strong = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_strong = i(vzn) - i(vzp)
let ti_strong = (1 - ib_strong) / ib_strong
let t_strong = (ac4.tv_strong * ti_strong - 1) / (ac4.tv_strong + ti_strong + 2)
let weak_ohm = dc_path * 100
alter rdc_p = $&weak_ohm
alter rdc_n = $&weak_ohm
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
let t_weak = (ac6.tv_weak * ti_weak - 1) / (ac6.tv_weak + ti_weak + 2)
let strong_ohm = dc_path
alter rdc_p = $&strong_ohm
alter rdc_n = $&strong_ohm

* Move the output to +0.6 vdd
let target_high = 0.6 * supply
alter vtarget dc = $&target_high
op
let vod_high = v(ob_p) - v(ob_n)
set vod_high = "$&vod_high"
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_high = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_high = i(vzn) - i(vzp)
let ti_high = (1 - ib_high) / ib_high
let t_high = (ac8.tv_high * ti_high - 1) / (ac8.tv_high + ti_high + 2)

* Move the output to -0.6 vdd
let target_low = -0.6 * supply
alter vtarget dc = $&target_low
op
let vod_low = v(ob_p) - v(ob_n)
set vod_low = "$&vod_low"
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
ac lin 1 10 10
let tv_low = -(v(oa_p) - v(oa_n)) / (v(ob_p) - v(ob_n))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac lin 1 10 10
let ib_low = i(vzn) - i(vzp)
let ti_low = (1 - ib_low) / ib_low
let t_low = (ac10.tv_low * ti_low - 1) / (ac10.tv_low + ti_low + 2)

* Measure both feedback factors at the loop's unity-gain frequency
* where the settling happens; at 100 kHz the OTA's gain multiplies its gate-drain capacitance, so the
* input there reads larger than what the loop's speed sees
alter vtarget dc = 0
alter vzp acmag = 0.5
alter vzn acmag = 0.5
alter izp acmag = 0
alter izn acmag = 0
let f_ugf = ac2.ugf
ac lin 1 $&f_ugf $&f_ugf
let beta_ota_fast = real(v(sum_p) - v(sum_n)) / real(v(ob_n) - v(ob_p))
let beta_array_fast = real(v(ref_p) - v(ref_n)) / real(v(ref_on) - v(ref_op))

* Gather the figures in this plot
* figures of an earlier plot print with its name and are not judged; every ac run also leaves an op plot,
* so the two DC outputs come through variables
let beta_ota = ac3.beta_ota_run
let beta_array = ac3.beta_array_run
let beta_ideal = ci1_units / (ci1_units + cs1_units)
let beta_ota_ratio = beta_ota / beta_ideal
let loop_gain_db = 20 * log10(ac2.t10)
let ugf_mhz = ac2.ugf / 1e6
let pm_deg = 180 + ac2.phase_ugf
let dc_gain_db = 20 * log10(ac2.t10 / beta_ota)
let dc_path_cost_pct = 100 * mag(ac5.t_strong - ac7.t_weak) / mag(ac7.t_weak)
let vod_high_v = $vod_high
let vod_low_v = $vod_low
let gain_high_db = 20 * log10(mag(ac9.t_high) / beta_ota)
let gain_low_db = 20 * log10(mag(ac11.t_low) / beta_ota)
let gain_06_db = gain_high_db
if gain_low_db < gain_high_db
  let gain_06_db = gain_low_db
end

* Derive the OTA's input on each summing node at both frequencies
* 1/beta is the node's total over the feedback capacitance Ci1, so the OTA adds Ci1 (1/beta_ota - 1/beta_array)
let ci_ff = ci1_units * unit_ff
let ota_input_ff = ci_ff * (1 / beta_ota_fast - 1 / beta_array_fast)
let ota_input_lf_ff = ci_ff * (1 / beta_ota - 1 / beta_array)

print loop_gain_db ugf_mhz pm_deg beta_ota beta_array beta_ota_ratio dc_gain_db dc_path_cost_pct
print ota_input_ff ota_input_lf_ff
print vod_high_v vod_low_v gain_high_db gain_low_db gain_06_db
.endc
.end
