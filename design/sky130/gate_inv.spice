* gate_inv (SKY130): inverter, one nfet and one pfet finger, a dummy finger at each row end on its ring's net.
* Written by hand to match design/sky130/sizes.tcl.
.subckt gate_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=2
.ends
