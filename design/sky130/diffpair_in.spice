* diffpair_in (SKY130): the OTA's input-pair size class, 4 fingers a side in ABBA order and a dummy finger at
* each row end (all terminals on VSS); schematic written by hand to match design/sky130/sizes.tcl.
.subckt diffpair_in DA DB GA GB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=4
XB DB GB S VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=4
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 m=2
.ends
