v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="ota_noise: input-referred noise of ota_fc in the first integrator's integrating phase, against the array's kT/C
* The bias, the unit counts, the unit, the load, the clock and the oversampling ratio come from the kit's
* design/<kit>/bench.param, which signoff includes in every run.
* The OTA sits in the connection of ota_loop (capcc_int1 closing the loop, ota_load_ff on each output), with
* a test source in series with each input terminal, where an amplifier's equivalent input noise sits: .noise
* referred to it is the OTA's input-referred differential density, and its AC transfer to the outputs is the
* H(f) whose noise bandwidth folds the white noise into the band. The OTA's input capacitance lies behind
* that source, so H(0) is 1/beta of the array alone; the bandwidth is a ratio to H(0) and does not see it.
* White floor: the density's least value between 1 kHz and 100 MHz (white_at_mhz says where); above that
* the cascodes' noise and the second pole raise it. Flicker in band: the band's integrated density, 62.5 Hz
* to 4 kHz, less the white floor's share of it, from a second copy of the OTA in open loop with its inputs
* on ideal sources: there the gates' tunnelling current (PSP models give it shot noise) flows into
* the sources, where in the closed loop it would charge the summing nodes' capacitance and read as a 1/f^2
* voltage. In the modulator that current adds charge to the integrator each cycle; its share in band,
* sqrt(q Ig T / OSR) / Cs1 with Ig the two inputs' gate currents and T the clock period, is gate_uv.
* Every resistor of the bench is noiseless."}
C {code_shown.sym} -1500 -601 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Set the differential DC servo as in ota_loop
.param servo_gain = 10
.param servo_swing = 0.3
.param servo_tau = 10
.param dc_path_henry = 1e14

* Set the open copy's differential servo
* 10 V/V through a 1e6 s filter: its loop gain stays under 1e-3 from 62.5 Hz up for an OTA gain up to 1e5
.param open_servo_tau = 1e6

* Read values for the control block
.csparam osr = \{oversampling_ratio\}
.csparam band_low = \{clock_frequency / spectrum_points\}
.csparam band_high = \{clock_frequency / (2 * oversampling_ratio)\}
.csparam unit_f = \{int1_unit_ff * 1e-15\}
.csparam clock_period = \{1 / clock_frequency\}"}
C {ota_fc.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
T {Close the integrating phase
side P's summing node feeds INP, fed back from OUTN} 500 -140 0 0 0.3 0.3 {}
C {capcc_int1.sym} 700 0 0 0 {name=Xarr}
C {lab_pin.sym} 780 10 0 1 {name=l9 sig_type=std_logic lab=sum_p}
C {gnd.sym} 620 10 0 0 {name=l10 lab=0}
C {lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 780 50 0 1 {name=l13 sig_type=std_logic lab=sum_n}
C {gnd.sym} 620 50 0 0 {name=l14 lab=0}
C {lab_pin.sym} 780 70 0 1 {name=l15 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 620 70 0 0 {name=l16 sig_type=std_logic lab=out_p}
C {gnd.sym} 620 90 0 0 {name=l17 lab=0}
T {Put the test source in series with the inputs} 1236 -115 0 0 0.3 0.3 {}
C {vcvs.sym} 1436 0 0 0 {name=Eid_p value="0.5"}
C {lab_pin.sym} 1436 -30 0 1 {name=l18 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1436 30 0 1 {name=l19 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1396 -20 0 0 {name=l20 sig_type=std_logic lab=vid}
C {gnd.sym} 1396 20 0 0 {name=l21 lab=0}
C {vcvs.sym} 1596 0 0 0 {name=Eid_n value="-0.5"}
C {lab_pin.sym} 1596 -30 0 1 {name=l22 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1596 30 0 1 {name=l23 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1556 -20 0 0 {name=l24 sig_type=std_logic lab=vid}
C {gnd.sym} 1556 20 0 0 {name=l25 lab=0}
C {vsource.sym} 1716 0 0 0 {name=Vid value="dc 0 ac 1"}
C {lab_pin.sym} 1716 -30 0 1 {name=l26 sig_type=std_logic lab=vid}
C {gnd.sym} 1716 30 0 0 {name=l27 lab=0}
T {Load each output} 1900 -115 0 0 0.3 0.3 {}
C {capa.sym} 2060 0 0 0 {name=Clp value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 2060 -30 0 1 {name=l28 sig_type=std_logic lab=out_p}
C {gnd.sym} 2060 30 0 0 {name=l29 lab=0}
C {capa.sym} 2220 0 0 0 {name=Cln value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 2220 -30 0 1 {name=l30 sig_type=std_logic lab=out_n}
C {gnd.sym} 2220 30 0 0 {name=l31 lab=0}
T {Feed the supply and bias} 40 305 0 0 0.3 0.3 {}
C {vsource.sym} 200 420 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 200 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 450 0 0 {name=l33 lab=0}
C {isource.sym} 360 420 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 360 390 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 450 0 1 {name=l35 sig_type=std_logic lab=ibias}
T {Hold the output common mode} 520 305 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 680 420 0 0 {name=Bcmfb value="V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(out_p) + v(out_n)) / 2 - ota_output_common_mode) / cmfb_swing)"}
C {lab_pin.sym} 680 390 0 1 {name=l36 sig_type=std_logic lab=vcmfb}
C {gnd.sym} 680 450 0 0 {name=l37 lab=0}
T {Hold the differential output at zero} 968 305 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 1128 420 0 0 {name=Bservo value="V = servo_swing * tanh(servo_gain * (v(out_n) - v(out_p)) / servo_swing)"}
C {lab_pin.sym} 1128 390 0 1 {name=l38 sig_type=std_logic lab=servo_raw}
C {gnd.sym} 1128 450 0 0 {name=l39 lab=0}
C {res.sym} 1288 420 0 0 {name=Rservo value="1e6 noisy=0"}
C {lab_pin.sym} 1288 390 0 1 {name=l40 sig_type=std_logic lab=servo_raw}
C {lab_pin.sym} 1288 450 0 1 {name=l41 sig_type=std_logic lab=servo}
C {capa.sym} 1448 420 0 0 {name=Cservo value="\{servo_tau / 1e6\}"}
C {lab_pin.sym} 1448 390 0 1 {name=l42 sig_type=std_logic lab=servo}
C {gnd.sym} 1448 450 0 0 {name=l43 lab=0}
C {devices/behavioural.sym} 1608 420 0 0 {name=Bbias_p value="V = ota_input_common_mode + v(servo) / 2"}
C {lab_pin.sym} 1608 390 0 1 {name=l44 sig_type=std_logic lab=bias_p}
C {gnd.sym} 1608 450 0 0 {name=l45 lab=0}
C {devices/behavioural.sym} 1768 420 0 0 {name=Bbias_n value="V = ota_input_common_mode - v(servo) / 2"}
C {lab_pin.sym} 1768 390 0 1 {name=l46 sig_type=std_logic lab=bias_n}
C {gnd.sym} 1768 450 0 0 {name=l47 lab=0}
C {ind.sym} 1928 420 0 0 {name=Ldc_p value="\{dc_path_henry\}"}
C {lab_pin.sym} 1928 390 0 1 {name=l48 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1928 450 0 1 {name=l49 sig_type=std_logic lab=bias_p}
C {ind.sym} 2088 420 0 0 {name=Ldc_n value="\{dc_path_henry\}"}
C {lab_pin.sym} 2088 390 0 1 {name=l50 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2088 450 0 1 {name=l51 sig_type=std_logic lab=bias_n}
T {Read the temperature} 40 655 0 0 0.3 0.3 {}
C {devices/behavioural.sym} 200 770 0 0 {name=Btemperature value="V = temper"}
C {lab_pin.sym} 200 740 0 1 {name=l52 sig_type=std_logic lab=celsius}
C {gnd.sym} 200 800 0 0 {name=l53 lab=0}
T {Copy the OTA in open loop
inputs on ideal sources, outputs held by their own loops} 40 960 0 0 0.3 0.3 {}
C {ota_fc.sym} 240 1100 0 0 {name=Xopen}
C {lab_pin.sym} 160 1110 0 0 {name=l101 sig_type=std_logic lab=og_p}
C {lab_pin.sym} 160 1130 0 0 {name=l102 sig_type=std_logic lab=og_n}
C {lab_pin.sym} 320 1110 0 1 {name=l103 sig_type=std_logic lab=oo_p}
C {lab_pin.sym} 320 1130 0 1 {name=l104 sig_type=std_logic lab=oo_n}
C {lab_pin.sym} 160 1150 0 0 {name=l105 sig_type=std_logic lab=ovcmfb}
C {lab_pin.sym} 160 1170 0 0 {name=l106 sig_type=std_logic lab=oibias}
C {lab_pin.sym} 160 1190 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 1210 0 0 {name=l108 lab=0}
T {Drive the gates from the bias and a test source} 500 960 0 0 0.3 0.3 {}
C {vcvs.sym} 700 1100 0 0 {name=Eopen_p value="0.5"}
C {lab_pin.sym} 700 1070 0 1 {name=l109 sig_type=std_logic lab=og_p}
C {lab_pin.sym} 700 1130 0 1 {name=l110 sig_type=std_logic lab=obias_p}
C {lab_pin.sym} 660 1080 0 0 {name=l111 sig_type=std_logic lab=vid_open}
C {gnd.sym} 660 1120 0 0 {name=l112 lab=0}
C {vcvs.sym} 860 1100 0 0 {name=Eopen_n value="-0.5"}
C {lab_pin.sym} 860 1070 0 1 {name=l113 sig_type=std_logic lab=og_n}
C {lab_pin.sym} 860 1130 0 1 {name=l114 sig_type=std_logic lab=obias_n}
C {lab_pin.sym} 820 1080 0 0 {name=l115 sig_type=std_logic lab=vid_open}
C {gnd.sym} 820 1120 0 0 {name=l116 lab=0}
C {vsource.sym} 1020 1100 0 0 {name=Vid_open value="dc 0 ac 1"}
C {lab_pin.sym} 1020 1070 0 1 {name=l117 sig_type=std_logic lab=vid_open}
C {gnd.sym} 1020 1130 0 0 {name=l118 lab=0}
T {Load, feed and hold the copy} 1200 960 0 0 0.3 0.3 {}
C {capa.sym} 1300 1100 0 0 {name=Clp_open value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1300 1070 0 1 {name=l119 sig_type=std_logic lab=oo_p}
C {gnd.sym} 1300 1130 0 0 {name=l120 lab=0}
C {capa.sym} 1460 1100 0 0 {name=Cln_open value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1460 1070 0 1 {name=l121 sig_type=std_logic lab=oo_n}
C {gnd.sym} 1460 1130 0 0 {name=l122 lab=0}
C {isource.sym} 1620 1100 0 0 {name=Ibias_open value="\{ota_bias_current\}"}
C {lab_pin.sym} 1620 1070 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1130 0 1 {name=l124 sig_type=std_logic lab=oibias}
C {devices/behavioural.sym} 1780 1100 0 0 {name=Bcmfb_open value="V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(oo_p) + v(oo_n)) / 2 - ota_output_common_mode) / cmfb_swing)"}
C {lab_pin.sym} 1780 1070 0 1 {name=l125 sig_type=std_logic lab=ovcmfb}
C {gnd.sym} 1780 1130 0 0 {name=l126 lab=0}
C {devices/behavioural.sym} 1940 1100 0 0 {name=Bservo_open value="V = servo_swing * tanh(servo_gain * (v(oo_n) - v(oo_p)) / servo_swing)"}
C {lab_pin.sym} 1940 1070 0 1 {name=l127 sig_type=std_logic lab=oservo_raw}
C {gnd.sym} 1940 1130 0 0 {name=l128 lab=0}
C {res.sym} 2100 1100 0 0 {name=Rservo_open value="1e6 noisy=0"}
C {lab_pin.sym} 2100 1070 0 1 {name=l129 sig_type=std_logic lab=oservo_raw}
C {lab_pin.sym} 2100 1130 0 1 {name=l130 sig_type=std_logic lab=oservo}
C {capa.sym} 2260 1100 0 0 {name=Cservo_open value="\{open_servo_tau / 1e6\}"}
C {lab_pin.sym} 2260 1070 0 1 {name=l131 sig_type=std_logic lab=oservo}
C {gnd.sym} 2260 1130 0 0 {name=l132 lab=0}
C {devices/behavioural.sym} 2420 1100 0 0 {name=Bbias_open_p value="V = ota_input_common_mode + v(oservo) / 2"}
C {lab_pin.sym} 2420 1070 0 1 {name=l133 sig_type=std_logic lab=obias_p}
C {gnd.sym} 2420 1130 0 0 {name=l134 lab=0}
C {devices/behavioural.sym} 2580 1100 0 0 {name=Bbias_open_n value="V = ota_input_common_mode - v(oservo) / 2"}
C {lab_pin.sym} 2580 1070 0 1 {name=l135 sig_type=std_logic lab=obias_n}
C {gnd.sym} 2580 1130 0 0 {name=l136 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1

* Read the corner's temperature
op
let kelvin = v(celsius) + 273.15
set kelvin = \\"$&kelvin\\"

* Read the open copy's gate currents
* the currents through its input sources at the operating point, each side's magnitude
let gate_a = abs(i(eopen_p)) + abs(i(eopen_n))
set gate_a = \\"$&gate_a\\"

* Sweep the input-referred density
noise v(out_p, out_n) vid dec 20 1 1e9
setplot noise1
let frequency_hz = real(frequency)
let density = inoise_spectrum

* Find the white floor
* the least density between 1 kHz and 100 MHz; a one is added outside that span to keep it out
let outside = (frequency_hz lt 1e3) or (frequency_hz gt 1e8)
let masked = density + outside
let white = vecmin(masked)
let white_at = vecmax((masked eq white) * frequency_hz)
set white = \\"$&white\\"
set white_at = \\"$&white_at\\"

* Sweep the open copy's density
noise v(oo_p, oo_n) vid_open dec 20 1 1e9
setplot noise3
let frequency_hz = real(frequency)
let density = inoise_spectrum
let white = $white
let white_at = $white_at

* Find the flicker corner
* in the open copy: the last fall through sqrt(2) times the closed loop's floor below the floor's frequency,
* interpolated in log-log
let level = white * sqrt(2)
let points = length(density)
let k = 0
while k lt points - 1
  let here = density[k]
  let next = density[k + 1]
  if (here ge level) and (next lt level) and (frequency_hz[k + 1] le white_at)
    let share = (log(here) - log(level)) / (log(here) - log(next))
    let f_corner = exp(log(frequency_hz[k]) + share * (log(frequency_hz[k + 1]) - log(frequency_hz[k])))
    set f_corner = \\"$&f_corner\\"
  end
  let k = k + 1
end

* Integrate the open copy's density over the band
noise v(oo_p, oo_n) vid_open dec 50 $&band_low $&band_high
setplot noise6
set band_total = \\"$&inoise_total\\"

* Take the closed loop's noise bandwidth
* up to the notch where the OTA's response meets the test source's capacitive feedthrough (about 250 MHz
* at tt): above it |H| is that feedthrough alone, about 4 % of H(0), which the OTA's own noise lacks
ac dec 40 10 1e10
let frequency_hz = real(frequency)
let h2 = mag(v(out_p) - v(out_n)) ^ 2
let notch_f = vecmax((h2 eq vecmin(h2)) * frequency_hz)
set notch_f = \\"$&notch_f\\"

* Integrate |H|^2 by trapezoids up to the notch
let h2_area = 0
let points = length(h2)
let k = 0
while k lt points - 1
  if frequency_hz[k + 1] le notch_f
    let h2_area = h2_area + (frequency_hz[k + 1] - frequency_hz[k]) * (h2[k] + h2[k + 1]) / 2
  end
  let k = k + 1
end
let h2_low = h2[0]

* Gather the figures
let white = $white
let vn_white_nv = white * 1e9
let white_at_mhz = $white_at / 1e6
let f_corner_khz = $f_corner / 1e3
let notch_mhz = $notch_f / 1e6
let enbw = h2_area / h2_low
let enbw_mhz = enbw / 1e6
let folded_v2 = white ^ 2 * enbw / osr
let flicker_v2 = $band_total ^ 2 - white ^ 2 * (band_high - band_low)
let gate_v2 = echarge * $gate_a * clock_period / osr / (cs1_units * unit_f) ^ 2
let inband_uv = sqrt(folded_v2 + flicker_v2 + gate_v2) * 1e6
let gate_uv = sqrt(gate_v2) * 1e6
let gate_pa = $gate_a * 1e12
let folded_uv = sqrt(folded_v2) * 1e6
let flicker_uv = sqrt(flicker_v2) * 1e6
let ktc_uv = sqrt(4 * boltz * $kelvin / (cs1_units * unit_f) / osr) * 1e6
let noise_ratio = inband_uv / ktc_uv

print vn_white_nv white_at_mhz f_corner_khz notch_mhz enbw_mhz folded_uv flicker_uv gate_pa gate_uv inband_uv ktc_uv noise_ratio
.endc"}
