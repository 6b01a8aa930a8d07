diffpair_offset: input-referred offset of the extracted diffpair_in, balanced by a servo on the gates
* Plain ngspice deck (xschem schematic not drawn yet); the bias is the OTA's input pair's (doc/matching.md).
* VCM above vdd/2 so the tail node keeps 0.2 V for a tail nfet down to ss_cold.
.param vcm = 0.65
* The OTA's planned pair current.
.param itail = 20u
* Servo gain in V/A: about 2000 of loop gain with the pair's gm near 0.2 mS.
.param kservo = 1e7
* Servo swing held to +-0.1 V: with no limit Newton found gates at tens of volts, balanced by tunnelling current.
.param vidmax = 0.1

Xdut da db ga gb s 0 diffpair_in
* Drains at the folded cascode's folding nodes; i(vda) = -I(DA).
Vda da 0 {vdd - 0.3}
Vdb db 0 {vdd - 0.3}
Itail s 0 {itail}
* vid = -K (I(DA) - I(DB)) about VCM: the side with more current gets the lower gate.
Bga ga 0 V = vcm + 0.5 * vidmax * tanh(kservo * (i(vda) - i(vdb)) / vidmax)
Bgb gb 0 V = vcm - 0.5 * vidmax * tanh(kservo * (i(vda) - i(vdb)) / vidmax)
.control
set num_threads=1
op
* Signed: the row's statistic is taken about the mean of the samples.
let offset_mv = (v(ga) - v(gb)) * 1000
* What the servo leaves unbalanced, as a share of one side's current.
let imbalance_ppm = abs(i(vda) - i(vdb)) / abs(i(vda)) * 1e6
let tail_v = v(s)
let pair_vds_v = v(da) - v(s)
print offset_mv imbalance_ppm tail_v pair_vds_v
.endc
.end
