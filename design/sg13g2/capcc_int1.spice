* capcc_int1 (SG13G2): the first integrator's differential MIM array, schematic written by hand to match
* design/sg13g2/sizes.tcl (groups CSP 6, CIP 29, CSN 6, CIN 29 units of 5 x 5 um). Top plate first.
.subckt capcc_int1 CSP_TOP CSP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CIN_TOP CIN_BOT VSS
XCSP CSP_TOP CSP_BOT cap_cmim w=5u l=5u m=6
XCIP CIP_TOP CIP_BOT cap_cmim w=5u l=5u m=29
XCSN CSN_TOP CSN_BOT cap_cmim w=5u l=5u m=6
XCIN CIN_TOP CIN_BOT cap_cmim w=5u l=5u m=29
* The dummy ring (40 units) and the 2 spare inner units, both plates on VSS.
XDUM VSS VSS cap_cmim w=5u l=5u m=42
.ends
