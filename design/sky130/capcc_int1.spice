* capcc_int1 (SKY130): the first integrator's differential MIM array, schematic written by hand to match
* design/sky130/sizes.tcl (groups CSP 5, CIP 24, CSN 5, CIN 24 units of 5 x 5 um). Top plate first.
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
XCSP CSP_TOP CSP_BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=5
XCIP CIP_TOP CIP_BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
XCSN CSN_TOP CSN_BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=5
XCIN CIN_TOP CIN_BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
* The dummy ring (36 units) and the 2 spare inner units, both plates on VSS.
XDUM VSS VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=38
.ends
