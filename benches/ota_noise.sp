ota_noise: input-referred noise of ota_fc in the first integrator's integrating phase, against the array's kT/C
* Plain ngspice deck standing in for an xschem schematic. The bias, the unit counts, the unit, the load,
* the clock and the oversampling ratio come from the kit's design/<kit>/bench.param, which signoff includes
* in every run.
* The OTA sits in the connection of ota_loop (capcc_int1 closing the loop, ota_load_ff on each output), with
* a test source in series with each input terminal, where an amplifier's equivalent input noise sits: .noise
* referred to it is the OTA's input-referred differential density, and its AC transfer to the outputs is the
* H(f) whose noise bandwidth folds the white noise into the band. The OTA's input capacitance lies behind
* that source, so H(0) is 1/beta of the array alone; the bandwidth is a ratio to H(0) and does not see it.
* White floor: the density's least value between 1 kHz and 100 MHz (white_at_mhz says where); above that
* the cascodes' noise and the second pole raise it. Flicker in band: the band's integrated density, 62.5 Hz
* to 4 kHz, less the white floor's share of it. Every resistor of the bench is noiseless.

* Set the CMFB loop
* gain 1000 leaves under 1 mV of common-mode error; tanh keeps VCMFB within 0 to 1.4 V while Newton searches
.param cmfb_gain = 1000
.param cmfb_centre = 0.7
.param cmfb_swing = 0.7

* Set the differential DC servo as in ota_loop
.param servo_gain = 10
.param servo_swing = 0.3
.param servo_tau = 10
.param dc_path_ohm = 1e13

* Read values for the control block
.csparam osr = {oversampling_ratio}
.csparam band_low = {clock_frequency / spectrum_points}
.csparam band_high = {clock_frequency / (2 * oversampling_ratio)}
.csparam unit_f = {int1_unit_ff * 1e-15}

Xdut g_p g_n out_p out_n vcmfb ibias vdd 0 ota_fc

* Close the integrating phase
* side P's summing node feeds INP, fed back from OUTN
Xarr sum_p 0 sum_p out_n sum_n 0 sum_n out_p 0 capcc_int1

* Put the test source in series with the inputs
Eid_p g_p sum_p vid 0 0.5
Eid_n g_n sum_n vid 0 -0.5
Vid vid 0 dc 0 ac 1

* Load each output
Clp out_p 0 {ota_load_ff * 1e-15}
Cln out_n 0 {ota_load_ff * 1e-15}

* Feed the supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias {ota_bias_current}

* Hold the output common mode
Bcmfb vcmfb 0 V = cmfb_centre + cmfb_swing * tanh(cmfb_gain * ((v(out_p) + v(out_n)) / 2 - ota_output_common_mode) / cmfb_swing)

* Hold the differential output at zero
Bservo servo_raw 0 V = servo_swing * tanh(servo_gain * (v(out_n) - v(out_p)) / servo_swing)
Rservo servo_raw servo 1e6 noisy=0
Cservo servo 0 {servo_tau / 1e6}
Bbias_p bias_p 0 V = ota_input_common_mode + v(servo) / 2
Bbias_n bias_n 0 V = ota_input_common_mode - v(servo) / 2
Rdc_p sum_p bias_p {dc_path_ohm} noisy=0
Rdc_n sum_n bias_n {dc_path_ohm} noisy=0

* Read the temperature
Btemperature celsius 0 V = temper

.control
set num_threads=1

* Read the corner's temperature
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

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
set white = "$&white"
set white_at = "$&white_at"

* Find the flicker corner
* the last fall through sqrt(2) times the floor below the floor's frequency, interpolated in log-log
let level = white * sqrt(2)
let points = length(density)
let k = 0
while k lt points - 1
  let here = density[k]
  let next = density[k + 1]
  if (here ge level) and (next lt level) and (frequency_hz[k + 1] le white_at)
    let share = (log(here) - log(level)) / (log(here) - log(next))
    let f_corner = exp(log(frequency_hz[k]) + share * (log(frequency_hz[k + 1]) - log(frequency_hz[k])))
    set f_corner = "$&f_corner"
  end
  let k = k + 1
end

* Integrate the density over the band
noise v(out_p, out_n) vid dec 50 $&band_low $&band_high
setplot noise4
set band_total = "$&inoise_total"

* Take the closed loop's noise bandwidth
* up to the notch where the OTA's response meets the test source's capacitive feedthrough (about 250 MHz
* at tt): above it |H| is that feedthrough alone, about 4 % of H(0), which the OTA's own noise lacks
ac dec 40 10 1e10
let frequency_hz = real(frequency)
let h2 = mag(v(out_p) - v(out_n)) ^ 2
let notch_f = vecmax((h2 eq vecmin(h2)) * frequency_hz)
set notch_f = "$&notch_f"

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
let inband_uv = sqrt(folded_v2 + flicker_v2) * 1e6
let folded_uv = sqrt(folded_v2) * 1e6
let flicker_uv = sqrt(flicker_v2) * 1e6
let ktc_uv = sqrt(4 * boltz * $kelvin / (cs1_units * unit_f) / osr) * 1e6
let noise_ratio = inband_uv / ktc_uv

print vn_white_nv white_at_mhz f_corner_khz notch_mhz enbw_mhz folded_uv flicker_uv inband_uv ktc_uv noise_ratio
.endc
.end
