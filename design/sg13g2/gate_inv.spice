* gate_inv (SG13G2): inverter, one nfet and one pfet finger, a dummy finger at each row end on its ring's net.
* Written by hand to match design/sg13g2/sizes.tcl.
.subckt gate_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDN VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XDP VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
.ends
