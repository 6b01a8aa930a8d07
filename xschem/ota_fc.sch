v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: folded-cascode OTA, pfet input pair, nfet folding sinks on VCMFB, cascoded pfet output sources} -320 -560 0 0 0.4 0.4 {}
T {Sizes and models come from design/<kit>/sizes.tcl and kits/<kit>.tcl (xschem/README.md)} -320 -520 0 0 0.25 0.25 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=VCMFB}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VSS}
T {Bias: pfet reference and cascode gates} 40 -480 0 0 0.3 0.3 {}
C {devices/pfet.sym} 120 -400 0 0 {name=XBP0 cell=ota_fc device=BP0}
C {lab_pin.sym} 140 -370 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 -400 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 -430 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 380 -400 0 0 {name=XBP1 cell=ota_fc device=BP1}
C {lab_pin.sym} 400 -370 0 1 {name=l13 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 360 -400 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 400 -430 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 640 -400 0 0 {name=XBP2 cell=ota_fc device=BP2}
C {lab_pin.sym} 660 -370 0 1 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 620 -400 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -430 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Tail and pfet input pair} 40 -310 0 0 0.3 0.3 {}
C {devices/pfet.sym} 120 -230 0 0 {name=XT cell=ota_fc device=T}
C {lab_pin.sym} 140 -200 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 100 -230 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 -260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -230 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 380 -230 0 0 {name=XIP cell=ota_fc device=IP}
C {lab_pin.sym} 400 -200 0 1 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 360 -230 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 -260 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -230 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 640 -230 0 0 {name=XIN cell=ota_fc device=IN}
C {lab_pin.sym} 660 -200 0 1 {name=l29 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 -230 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 660 -260 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 -230 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Output sources and pfet cascodes} 40 -140 0 0 0.3 0.3 {}
C {devices/pfet.sym} 120 -60 0 0 {name=XSP cell=ota_fc device=SP}
C {lab_pin.sym} 140 -30 0 1 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 100 -60 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 -90 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 380 -60 0 0 {name=XSN cell=ota_fc device=SN}
C {lab_pin.sym} 400 -30 0 1 {name=l37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 360 -60 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 -90 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 640 -60 0 0 {name=XCP cell=ota_fc device=CP}
C {lab_pin.sym} 660 -30 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -60 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 660 -90 0 1 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 680 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 900 -60 0 0 {name=XCN cell=ota_fc device=CN}
C {lab_pin.sym} 920 -30 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 -60 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 -90 0 1 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} 940 -60 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {Nfet cascodes and the folding sinks on VCMFB} 40 30 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 110 0 0 {name=XKP cell=ota_fc device=KP}
C {lab_pin.sym} 140 80 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 110 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 140 140 0 1 {name=l51 sig_type=std_logic lab=FP}
C {lab_pin.sym} 160 110 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 380 110 0 0 {name=XKN cell=ota_fc device=KN}
C {lab_pin.sym} 400 80 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 110 0 0 {name=l54 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 400 140 0 1 {name=l55 sig_type=std_logic lab=FN}
C {lab_pin.sym} 420 110 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 640 110 0 0 {name=XQP cell=ota_fc device=QP}
C {lab_pin.sym} 660 80 0 1 {name=l57 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 110 0 0 {name=l58 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 660 140 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 110 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 900 110 0 0 {name=XQN cell=ota_fc device=QN}
C {lab_pin.sym} 920 80 0 1 {name=l61 sig_type=std_logic lab=FN}
C {lab_pin.sym} 880 110 0 0 {name=l62 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 920 140 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 110 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Bias: IBIAS diode and the nfet references, the diode and the VBP feed cascoded so that their VDS is the sinks'} 40 200 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 280 0 0 {name=XB0 cell=ota_fc device=B0}
C {lab_pin.sym} 140 250 0 1 {name=l65 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 100 280 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 140 310 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 280 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 380 280 0 0 {name=XB1 cell=ota_fc device=B1}
C {lab_pin.sym} 400 250 0 1 {name=l69 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 360 280 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 310 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 640 280 0 0 {name=XB2 cell=ota_fc device=B2}
C {lab_pin.sym} 660 250 0 1 {name=l73 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 280 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 660 310 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 280 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 900 280 0 0 {name=XB3 cell=ota_fc device=B3}
C {lab_pin.sym} 920 250 0 1 {name=l77 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 280 0 0 {name=l78 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 310 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 280 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 1160 280 0 0 {name=XKB0 cell=ota_fc device=KB0}
C {lab_pin.sym} 1180 250 0 1 {name=l109 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 280 0 0 {name=l110 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1180 310 0 1 {name=l111 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1200 280 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 1420 280 0 0 {name=XKB1 cell=ota_fc device=KB1}
C {lab_pin.sym} 1440 250 0 1 {name=l113 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 280 0 0 {name=l114 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1440 310 0 1 {name=l115 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1460 280 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {Row-end dummies, one finger at each end of a row, every terminal on the ring's net} 40 370 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 450 0 0 {name=XDNS cell=ota_fc device=dummy row=nsource}
C {lab_pin.sym} 140 420 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 450 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 480 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 450 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 380 450 0 0 {name=XDND cell=ota_fc device=dummy row=ndiode}
C {lab_pin.sym} 400 420 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 450 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 480 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/nfet.sym} 640 450 0 0 {name=XDNC cell=ota_fc device=dummy row=ncascode}
C {lab_pin.sym} 660 420 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 480 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 450 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 120 620 0 0 {name=XDPS cell=ota_fc device=dummy row=psource}
C {lab_pin.sym} 140 650 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 620 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 590 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 620 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 380 620 0 0 {name=XDPD cell=ota_fc device=dummy row=pdiode}
C {lab_pin.sym} 400 650 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 620 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 590 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 620 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 640 620 0 0 {name=XDPP cell=ota_fc device=dummy row=pair}
C {lab_pin.sym} 660 650 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 620 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 590 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 620 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/pfet.sym} 900 620 0 0 {name=XDPC cell=ota_fc device=dummy row=pcascode}
C {lab_pin.sym} 920 650 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 620 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 590 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 620 0 1 {name=l108 sig_type=std_logic lab=VDD}
