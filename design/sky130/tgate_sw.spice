* tgate_sw (SKY130): the integrators' bottom-plate switch, 1 low-threshold nfet and 1 low-threshold pfet finger
* in parallel between A and B, gates on CLK (nfet) and CLKB (pfet); a dummy finger at each row end on its
* ring's net. Written by hand to match design/sky130/sizes.tcl.
.subckt tgate_sw A B CLK CLKB VDD VSS
XN A CLK B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
XP A CLKB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 m=1
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 m=2
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 m=2
.ends
