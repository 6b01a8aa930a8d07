* ota_fc (SG13G2): the integrators' fully differential folded-cascode OTA, an nfet input pair, cascoded pfet
* sources and nfet sinks, the sinks' gates on VCMFB; IBIAS sets every branch. Provisional: SKY130's devices
* on sg13_lv_nmos and sg13_lv_pmos until the OTA is sized for this kit. Written by hand to match
* design/sg13g2/sizes.tcl. A dummy finger ends each row.
.subckt ota_fc INP INN OUTP OUTN VCMFB IBIAS VDD VSS
* Bias: IBIAS diode, pfet reference and the two cascode gates
XB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XB1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XB2 VBPC IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XB3 VBNC VBNC VSS VSS sg13_lv_nmos w=0.42u l=2u ng=1 m=1
XBP0 VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XBP1 VBPC VBPC VDD VDD sg13_lv_pmos w=0.84u l=1u ng=1 m=1
XBP2 VBNC VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* Tail and input pair
XT TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=4
XIP FN INP TAIL VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=8
XIN FP INN TAIL VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=8
* Folding sources and pfet cascodes
XSP FP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=4
XSN FN VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=4
XCP OUTP VBPC FP VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=4
XCN OUTN VBPC FN VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=4
* Nfet cascodes and the sinks on VCMFB
XKP OUTP VBNC KP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XKN OUTN VBNC KN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XQP KP VCMFB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XQN KN VCMFB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
* Row-end dummies, all terminals on the ring's net
XDNS VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XDNC VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2
XDNP VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=2
XDND VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=2u ng=1 m=2
XDPS VDD VDD VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=2
XDPC VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=2
XDPD VDD VDD VDD VDD sg13_lv_pmos w=0.84u l=1u ng=1 m=2
.ends
