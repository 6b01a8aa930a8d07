* gate_nand2 (SKY130): two-input NAND, series nfets (X between them) and parallel pfets, a dummy finger at
* each row end on its ring's net. Written by hand to match design/sky130/sizes.tcl.
.subckt gate_nand2 A B Y VDD VSS
XN1 X B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XN2 Y A X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2
.ends
