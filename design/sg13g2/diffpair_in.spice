* diffpair_in (SG13G2): the OTA's input-pair size class, 6 fingers a side in ABBA order and a dummy finger at
* each row end (all terminals on VSS); schematic written by hand to match design/sg13g2/sizes.tcl.
.subckt diffpair_in DA DB GA GB S VSS
XA DA GA S VSS sg13_lv_nmos w=2.5u l=0.7u ng=1 m=6
XB DB GB S VSS sg13_lv_nmos w=2.5u l=0.7u ng=1 m=6
XDUM VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.7u ng=1 m=2
.ends
