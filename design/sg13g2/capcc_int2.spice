* capcc_int2 (SG13G2): the second integrator's differential MIM array, schematic written by hand to match
* design/sg13g2/sizes.tcl (groups CSP 12, CDP 5, CIP 23 and the same on the N side). Top plate first.
.subckt capcc_int2 CSP_TOP CSP_BOT CDP_TOP CDP_BOT CIP_TOP CIP_BOT CSN_TOP CSN_BOT CDN_TOP CDN_BOT CIN_TOP CIN_BOT VSS
XCSP CSP_TOP CSP_BOT cap_cmim w=5u l=5u m=12
XCDP CDP_TOP CDP_BOT cap_cmim w=5u l=5u m=5
XCIP CIP_TOP CIP_BOT cap_cmim w=5u l=5u m=23
XCSN CSN_TOP CSN_BOT cap_cmim w=5u l=5u m=12
XCDN CDN_TOP CDN_BOT cap_cmim w=5u l=5u m=5
XCIN CIN_TOP CIN_BOT cap_cmim w=5u l=5u m=23
* The dummy ring (44 units) and the 4 spare inner units, both plates on VSS.
XDUM VSS VSS cap_cmim w=5u l=5u m=48
.ends
