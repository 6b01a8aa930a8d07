tgate_ron: on-resistance of the extracted tgate_sw over the whole input range, switch closed
* Plain ngspice deck standing in for an xschem schematic.

Xdut a b clk clkb vdd 0 tgate_sw
Vsup vdd 0 {vdd}

* Close the switch
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* Sweep A from 0.01 vdd to vdd
Vx x 0 0
Ea a 0 x 0 {vdd}

* Hold B 10 mV below A
* the 10 mV source carries the switch current
Eb b1 0 a 0 1
Vdrop b1 b 0.01

.control
set num_threads=1
dc vx 0.01 1 0.01

* Take the extremes
let r = 0.01 / abs(i(vdrop))
let ron_max_kohm = vecmax(r) / 1000
let ron_min_kohm = vecmin(r) / 1000

print ron_max_kohm ron_min_kohm
.endc
.end
