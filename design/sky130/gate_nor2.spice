* gate_nor2 (SKY130): two-input NOR, parallel nfets and series pfets (X between them), a dummy finger at
* each row end on its ring's net. Written by hand to match design/sky130/sizes.tcl.
.subckt gate_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XP1 X A VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XP2 Y B X VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=2
.ends
