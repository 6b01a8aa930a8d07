diffpair_offset: input-referred offset of the extracted diffpair_in, balanced by a servo on the gates
* Plain ngspice deck standing in for an xschem schematic. The bias (pair_common_mode, pair_tail_current,
* pair_drain_drop) comes from the kit's design/<kit>/bench.param, which signoff includes in every run.

* Set servo gain in V/A
* about 2000 of loop gain with the pair's gm near 0.2 mS
.param servo_gain = 1e7

* Hold servo swing to +-0.1 V
* with no limit Newton found gates at tens of volts, balanced by tunnelling current
.param servo_swing = 0.1

Xdut da db ga gb s 0 diffpair_in

* Hold drains at the folding nodes
* i(vda) = -I(DA)
Vda da 0 {vdd - pair_drain_drop}
Vdb db 0 {vdd - pair_drain_drop}

* Bias the tail
Itail s 0 {pair_tail_current}

* Balance the drain currents
* vid = -K (I(DA) - I(DB)) about the common mode: the side with more current gets the lower gate
Bga ga 0 V = pair_common_mode + 0.5 * servo_swing * tanh(servo_gain * (i(vda) - i(vdb)) / servo_swing)
Bgb gb 0 V = pair_common_mode - 0.5 * servo_swing * tanh(servo_gain * (i(vda) - i(vdb)) / servo_swing)

.control
set num_threads=1
op

* Read offset, signed
* the row's statistic is taken about the mean of the samples
let offset_mv = (v(ga) - v(gb)) * 1000

* Report what the servo leaves
* unbalanced current as a share of one side's
let imbalance_ppm = abs(i(vda) - i(vdb)) / abs(i(vda)) * 1e6

* Report headroom
let tail_v = v(s)
let pair_vds_v = v(da) - v(s)

print offset_mv imbalance_ppm tail_v pair_vds_v
.endc
.end
