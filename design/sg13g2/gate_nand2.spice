* gate_nand2 (SG13G2): two-input NAND, series nfets (X between them) and parallel pfets, a dummy finger at
* each row end on its ring's net. Written by hand to match design/sg13g2/sizes.tcl.
.subckt gate_nand2 A B Y VDD VSS
XN1 X B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2 Y A X VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDN VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XDP VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
.ends
