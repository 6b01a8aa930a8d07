* tgate_sw (SG13G2): the integrators' switch, 2 nfet and 2 pfet fingers in parallel between A and B, gates
* on CLK (nfet) and CLKB (pfet); a dummy finger at each row end on its ring's net. Written by hand to match
* design/sg13g2/sizes.tcl.
.subckt tgate_sw A B CLK CLKB VDD VSS
XN A CLK B VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=2
XP A CLKB B VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
XDN VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=2
XDP VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
.ends
