mirror_ratio: output-to-reference ratios and output resistance of the extracted mirror_n112 (1:1:2, cascoded)
* Plain ngspice deck (xschem schematic not drawn yet); bias values are argued in doc/matching.md.
.param iref = 10u
* Cascode bias tracks the mirror's gate: GC = V(G) + 0.2 V keeps the mirror drains near 0.2 V and the
* reference cascode's VDS near 0.15 V at every corner; a fixed GC at 1.2 V leaves a window of about 20 mV.
.param dvgc = 0.2

Vsup vdd 0 {vdd}
Iref vdd ref {iref}
* 0 V ammeter: i(vm0) is the reference cascode's own current, without any gate leakage at G.
Vm0 ref d0 0
* G tied to D0: the reference is diode-connected through its cascode (wide swing).
Xdut ref gc d0 d1 d2 x0 x1 x2 0 mirror_n112
Egc gc gcb ref 0 1
Vgc gcb 0 {dvgc}
* Outputs at the OTA's output common mode, where its CMFB holds them for symmetric swing.
Vd1 d1s 0 {vdd/2}
* A 0 V step source on D1, swept +-50 mV for the output resistance.
Vstep d1 d1s 0
Vd2 d2 0 {vdd/2}
.control
set num_threads=1
* Points 0, 1, 2: D1 at vdd/2 - 50 mV, vdd/2, vdd/2 + 50 mV; point 1 is the operating point.
dc vstep -0.05 0.05 0.05
let i0 = i(vm0)[1]
let i1 = -i(vstep)[1]
let i2 = -i(vd2)[1]
let err1_pct = (i1 / i0 - 1) * 100
let err2_pct = (i2 / (2 * i0) - 1) * 100
let ratio_err_pct = abs(err1_pct)
if abs(err2_pct) > ratio_err_pct
  let ratio_err_pct = abs(err2_pct)
end
let rout_mohm = 0.1 / (i(vstep)[0] - i(vstep)[2]) / 1e6
* Saturation check: the mirror drains (VDS of M0..M2) and the reference cascode's VDS, the one nearest its edge.
let vg_v = v(ref)[1]
let vx0_v = v(x0)[1]
let vx1_v = v(x1)[1]
let vx2_v = v(x2)[1]
let vds_c0_v = v(d0)[1] - v(x0)[1]
print err1_pct err2_pct ratio_err_pct rout_mohm vg_v vx0_v vx1_v vx2_v vds_c0_v
.endc
.end
