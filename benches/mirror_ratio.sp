mirror_ratio: output-to-reference ratios and output resistance of the extracted mirror_n112 (1:1:2, cascoded)
* Plain ngspice deck standing in for an xschem schematic. The bias (mirror_reference_current and the
* cascode gate's cascode_gate_tracking and cascode_gate_offset) comes from the kit's design/<kit>/bench.param,
* which signoff includes in every run.

Vsup vdd 0 {vdd}
Iref vdd ref {mirror_reference_current}

* Measure the reference current
* 0 V ammeter: i(vm0) is the reference cascode's own current, without any gate leakage at G
Vm0 ref d0 0

* Tie G to D0
* the reference is diode-connected through its cascode (wide swing)
Xdut ref gc d0 d1 d2 x0 x1 x2 0 mirror_n112

* Bias the cascode gate
* GC = cascode_gate_tracking x V(G) + cascode_gate_offset: a tracking of 0 gives a fixed GC
Egc gc gcb ref 0 {cascode_gate_tracking}
Vgc gcb 0 {cascode_gate_offset}

* Hold outputs at vdd/2
* the OTA's output common mode, where its CMFB holds them for symmetric swing
Vd1 d1s 0 {vdd/2}
Vd2 d2 0 {vdd/2}

* Step D1 for the output resistance
* a 0 V source, swept +-50 mV
Vstep d1 d1s 0

.control
set num_threads=1

* Sweep D1 over three points
* 0, 1, 2: vdd/2 - 50 mV, vdd/2, vdd/2 + 50 mV; point 1 is the operating point
dc vstep -0.05 0.05 0.05

* Compare branches with the reference
let i0 = i(vm0)[1]
let i1 = -i(vstep)[1]
let i2 = -i(vd2)[1]
let err1_pct = (i1 / i0 - 1) * 100
let err2_pct = (i2 / (2 * i0) - 1) * 100
let ratio_err_pct = abs(err1_pct)
if abs(err2_pct) > ratio_err_pct
  let ratio_err_pct = abs(err2_pct)
end

* Read output resistance at D1
let rout_mohm = 0.1 / (i(vstep)[0] - i(vstep)[2]) / 1e6

* Report saturation margins
* mirror drains X0..X2 (VDS of M0..M2) and the reference cascode's VDS, the one nearest its edge
let vg_v = v(ref)[1]
let vx0_v = v(x0)[1]
let vx1_v = v(x1)[1]
let vx2_v = v(x2)[1]
let vds_c0_v = v(d0)[1] - v(x0)[1]

print err1_pct err2_pct ratio_err_pct rout_mohm vg_v vx0_v vx1_v vx2_v vds_c0_v
.endc
.end
