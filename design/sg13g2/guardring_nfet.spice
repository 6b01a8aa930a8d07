* guardring_nfet (SG13G2): one nfet whose body is the p-tap guard ring around it; schematic written by hand.
.subckt guardring_nfet D G S VSS
XM0 D G S VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends
