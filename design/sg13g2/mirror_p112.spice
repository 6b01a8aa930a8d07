* mirror_p112 (SG13G2): a 1:1:2 cascoded pfet mirror, 2 fingers per unit of ratio, branch 0 the reference;
* X0..X2 are the mirror drains under the cascodes; a dummy finger at each end of both rows (all on VDD).
* Schematic written by hand to match design/sg13g2/sizes.tcl.
.subckt mirror_p112 G GC D0 D1 D2 X0 X1 X2 VDD
XM0 X0 G VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XM1 X1 G VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XM2 X2 G VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=4
XC0 D0 GC X0 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XC1 D1 GC X1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XC2 D2 GC X2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4
XDM VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XDC VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
.ends
