* gate_nor2 (SG13G2): two-input NOR, parallel nfets and series pfets (X between them), a dummy finger at
* each row end on its ring's net. Written by hand to match design/sg13g2/sizes.tcl.
.subckt gate_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 X A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XP2 Y B X VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDN VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XDP VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=2
.ends
