v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_top: the integrators' top-plate switch, a lone nfet at the OTA's input common mode} -320 -360 0 0 0.4 0.4 {}
T {Fingers in parallel between A and B, gates on CLK; a dummy finger at each row end on VSS} -320 -320 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=CLK}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=VSS}
T {The switch} 40 -280 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 -200 0 0 {name=XN cell=switch_top device=switch}
C {lab_pin.sym} 140 -230 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -200 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -170 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Row-end dummies} 40 -100 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 -20 0 0 {name=XD cell=switch_top device=dummy}
C {lab_pin.sym} 140 -50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -20 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
