* capcc_int2 (SKY130): the second integrator's differential MIM array, schematic written by hand to match
* design/sky130/sizes.tcl (groups CSP 12, CDP 5, CIP 24 and the same on the N side). Top plate first.
.subckt capcc_int2 CSP_TOP CSP_BOT CDP_TOP CDP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CDN_TOP CDN_BOT CIN_TOP CIN_BOT VSS
XCSP CSP_TOP CSP_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=12
XCDP CDP_TOP CDP_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=5
XCIP CIP_TOP CIP_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=24
XCSN CSN_TOP CSN_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=12
XCDN CDN_TOP CDN_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=5
XCIN CIN_TOP CIN_BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=24
* The dummy ring (44 units) and the 2 spare inner units, both plates on VSS.
XDUM VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=46
.ends
