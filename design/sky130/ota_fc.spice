* ota_fc (SKY130): the integrators' fully differential folded-cascode OTA, an nfet input pair, cascoded pfet
* sources and nfet sinks, the sinks' gates on VCMFB; 2 uA into IBIAS sets every branch. Written by hand to
* match design/sky130/sizes.tcl until xschem/ota_fc.sch replaces it. A dummy finger ends each row.
.subckt ota_fc INP INN OUTP OUTN VCMFB IBIAS VDD VSS
* Bias: IBIAS diode, pfet reference and the two cascode gates
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
XB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
XB2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
XB3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 m=1
XBP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1
XBP1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 m=1
XBP2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1
* Tail and input pair
XT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=4
XIP FN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=8
XIN FP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=8
* Folding sources and pfet cascodes
XSP FP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=4
XSN FN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=4
XCP OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=4
XCN OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=4
* Nfet cascodes and the sinks on VCMFB
XKP OUTP VBNC KP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
XKN OUTN VBNC KN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
XQP KP VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2
XQN KN VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2
* Row-end dummies, all terminals on the ring's net
XDNS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2
XDNC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2
XDNP VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=2
XDND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 m=2
XDPS VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=2
XDPC VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=2
XDPD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 m=2
.ends
