cmfb: the output common mode of ota_fc settling to VCM under its clocked cmfb_sc, from either rail
* Plain ngspice deck standing in for an xschem schematic. Kit values (ota_input_common_mode, ota_bias_current,
* ota_output_common_mode, ota_load_ff, clock_frequency, nonoverlap, cs1_units, ci1_units) come from the
* kit's design/<kit>/bench.param, which signoff includes in every run.
* The loop is the first integrator's, as in ota_settle, with no step: every Cs1 bottom stays at the common
* mode, and the ideal switches (S elements, 10 ohm on, 1 Tohm off) move only the Cs1 tops between
* ota_input_common_mode and the summing nodes. The CMFB's switches are its own transistors.
* The first run starts both outputs at vdd, the second at 0 V; in each, VCMFB starts at the sinks' bias, so
* the CMFB's sensing capacitors start with the whole error and its sampling capacitors must remove it.

* Set the clock's timing
.param clock_period = {1 / clock_frequency}
.param clock_edge = 1n
.param phase_width = {clock_period / 2 - nonoverlap - clock_edge}

* Start the outputs at vdd
* the second run sets 0 V by alterparam
.param output_start = {vdd}

* Read values for the control block
.csparam clock_period_s = {clock_period}
.csparam output_common_mode = {ota_output_common_mode}

* The OTA, its CMFB and the first array
* the Cs1 bottoms sit at the common mode
Xota sum_n sum_p outp outn vcmfb ibias vdd 0 ota_fc
Xcmfb outp outn vcmfb vcm ibias p1 p1b p2 p2b vdd 0 cmfb_sc
Xarray csp_t vcm sum_p outp csn_t vcm sum_n outn 0 capcc_int1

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

* Switch the sampling capacitors' tops
* ideal switches, closed above vdd/2 on their phase
.model phase_switch SW(vt={vdd / 2} vh=0 ron=10 roff=1e12)
S1p csp_t top_cm p1 0 phase_switch
S2p csp_t sum_p p2 0 phase_switch
S1n csn_t top_cm p1 0 phase_switch
S2n csn_t sum_n p2 0 phase_switch

* Release the floating nodes after the operating point
* a reset switch, closed for the first nanosecond, holds each summing node at the pair's common mode and
* VCMFB at the sinks' bias
Vreset reset 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Srsump sum_p top_cm reset 0 phase_switch
Srsumn sum_n top_cm reset 0 phase_switch
Srcmfb vcmfb ibias reset 0 phase_switch

* Start the outputs at a rail
* without uic, so the operating point holds them there and reaches an extracted net's every piece
.ic v(outp)={output_start} v(outn)={output_start}

.control
set num_threads=1

* Run 24 cycles from each rail
* 20 for the figures and 4 more to see that the common mode stays within 5 mV
let cycles = 24
let stop_time = cycles * clock_period_s
let window_v = 5e-3

* Start from vdd
tran 0.5n $&stop_time 0 1n
let cm = (v(outp) + v(outn)) / 2 - output_common_mode

* Read the error at each cycle's end
* in the gap after P2, before P1 rises; settle_high is the first cycle from which it stays within 5 mV
let settle_high = cycles + 1
let n = cycles
let searching = 1
while n > 0
  let at_time = n * clock_period_s
  meas tran cycle_end_cm_v find cm at=$&at_time
  if searching = 1
    if abs(cycle_end_cm_v) > window_v
      let settle_high = n + 1
      let searching = 0
    end
  end
  if n = 20
    let err_high = abs(cycle_end_cm_v) * 1000
  end
  let n = n - 1
end
if searching = 1
  let settle_high = 1
end
let vcmfb_high = v(vcmfb)[length(cm) - 1]

* Start from 0 V
alterparam output_start = 0
reset
tran 0.5n $&stop_time 0 1n
let cm = (v(outp) + v(outn)) / 2 - output_common_mode
let settle_low = cycles + 1
let n = cycles
let searching = 1
while n > 0
  let at_time = n * clock_period_s
  meas tran cycle_end_cm_v find cm at=$&at_time
  if searching = 1
    if abs(cycle_end_cm_v) > window_v
      let settle_low = n + 1
      let searching = 0
    end
  end
  if n = 20
    let err_low = abs(cycle_end_cm_v) * 1000
  end
  let n = n - 1
end
if searching = 1
  let settle_low = 1
end

* Bring the first run's results into this plot
* figures of an earlier plot print with its name and are not judged
let cm_err_high_mv = tran1.err_high
let cm_settle_high_cycles = tran1.settle_high
let vcmfb_high_v = tran1.vcmfb_high
let cm_err_low_mv = err_low
let cm_settle_low_cycles = settle_low

* Take the worse start
* a count past the run's 24 cycles means the common mode never stayed within 5 mV
let cm_settle_cycles = cm_settle_high_cycles
if cm_settle_low_cycles > cm_settle_cycles
  let cm_settle_cycles = cm_settle_low_cycles
end
let vcmfb_v = v(vcmfb)[length(cm) - 1]

print cm_err_high_mv cm_err_low_mv cm_settle_cycles cm_settle_high_cycles cm_settle_low_cycles vcmfb_v vcmfb_high_v
.endc
.end
