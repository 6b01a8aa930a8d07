* capcc_int1 (SG13G2): the first integrator's differential MIM array, schematic written by hand to match
* design/sg13g2/sizes.tcl (groups CSP 2, CIP 9, CSN 2, CIN 9 units of 5 x 5 um). Top plate first.
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
XCSP CSP_TOP CSP_BOT cap_cmim w=5u l=5u m=2
XCIP CIP_TOP CIP_BOT cap_cmim w=5u l=5u m=9
XCSN CSN_TOP CSN_BOT cap_cmim w=5u l=5u m=2
XCIN CIN_TOP CIN_BOT cap_cmim w=5u l=5u m=9
* The dummy ring (24 units) and the 2 spare inner units, both plates on VSS.
XDUM VSS VSS cap_cmim w=5u l=5u m=26
.ends
