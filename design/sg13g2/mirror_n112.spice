* mirror_n112 (SG13G2): a 1:1:2 cascoded nfet mirror, 2 fingers per unit of ratio, branch 0 the reference;
* X0..X2 are the mirror drains under the cascodes; a dummy finger at each end of both rows (all on VSS).
* Schematic written by hand to match design/sg13g2/sizes.tcl.
.subckt mirror_n112 G GC D0 D1 D2 X0 X1 X2 VSS
XM0 X0 G VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=2
XM1 X1 G VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=2
XM2 X2 G VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=4
XC0 D0 GC X0 VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XC1 D1 GC X1 VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XC2 D2 GC X2 VSS sg13_lv_nmos w=4u l=2u ng=1 m=4
XDM VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=2
XDC VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
.ends
