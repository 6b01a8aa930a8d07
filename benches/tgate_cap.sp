tgate_cap: what the integrator's two top-plate switches add to a summing node, extracted tgate_sw
* Plain ngspice deck standing in for an xschem schematic. The node's level, ota_input_common_mode, comes from
* the kit's design/<kit>/bench.param, which signoff includes in every run.
* While the first integrator integrates, one switch joins Cs1's top plate to the summing node and the other,
* open, still hangs on that plate from the input common-mode level. The closed switch has both ends on the
* node and the open one one end, so the node sees the closed switch's gates and wells and the open one's
* junction. A 1 MHz sine on the node gives its capacitance from the charging current.

Xon sum sum clk_on clkb_on vdd 0 tgate_sw
Xoff sum icm clk_off clkb_off vdd 0 tgate_sw
Vsup vdd 0 {vdd}

* Close one switch and open the other
Vclk_on clk_on 0 {vdd}
Vclkb_on clkb_on 0 0
Vclk_off clk_off 0 0
Vclkb_off clkb_off 0 {vdd}

* Drive the node at the OTA's input level
Vsum sum 0 {ota_input_common_mode} ac 1
Vicm icm 0 {ota_input_common_mode}

.control
set num_threads=1
ac lin 1 1e6 1e6

* Read the node's capacitance
let switch_ff = imag(-i(vsum)) / (2 * pi * 1e6) * 1e15
print switch_ff
.endc
.end
