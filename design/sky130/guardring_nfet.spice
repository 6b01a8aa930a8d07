* guardring_nfet (SKY130): one nfet whose body is the p-tap guard ring around it; schematic written by hand.
.subckt guardring_nfet D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
.ends
