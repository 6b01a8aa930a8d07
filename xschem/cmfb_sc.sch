v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: switched-capacitor common-mode feedback of the OTA} -320 -560 0 0 0.4 0.4 {}
T {Sensing units hold VCMFB against the outputs; sampling units take VCM and VBIAS in phase 1 and join them in phase 2} -320 -520 0 0 0.25 0.25 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=VBIAS}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=P1}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=P1B}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=P2}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=P2B}
C {opin.sym} -300 -160 0 0 {name=p9 lab=VCMFB}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=VSS}
T {Sensing and sampling units, top plate up; the dummy ring of the array on VSS} 40 -480 0 0 0.3 0.3 {}
C {devices/mim.sym} 120 -400 0 0 {name=XCCP cell=cmfb_sc device=sense}
C {lab_pin.sym} 120 -430 0 1 {name=l12 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 120 -370 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/mim.sym} 320 -400 0 0 {name=XCCN cell=cmfb_sc device=sense}
C {lab_pin.sym} 320 -430 0 1 {name=l14 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/mim.sym} 520 -400 0 0 {name=XCSP cell=cmfb_sc device=sample}
C {lab_pin.sym} 520 -430 0 1 {name=l16 sig_type=std_logic lab=SPT}
C {lab_pin.sym} 520 -370 0 1 {name=l17 sig_type=std_logic lab=SPB}
C {devices/mim.sym} 720 -400 0 0 {name=XCSN cell=cmfb_sc device=sample}
C {lab_pin.sym} 720 -430 0 1 {name=l18 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 720 -370 0 1 {name=l19 sig_type=std_logic lab=SNB}
C {devices/mim.sym} 920 -400 0 0 {name=XCD cell=cmfb_sc device=ring}
C {lab_pin.sym} 920 -430 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -370 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {Phase 1: bottoms to VCM, tops to VBIAS} 40 -280 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 -200 0 0 {name=XN1 cell=cmfb_sc device=switch}
C {lab_pin.sym} 140 -230 0 1 {name=l22 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 100 -200 0 0 {name=l23 sig_type=std_logic lab=P1}
C {lab_pin.sym} 140 -170 0 1 {name=l24 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 160 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 120 -30 0 0 {name=XP1 cell=cmfb_sc device=switch}
C {lab_pin.sym} 140 0 0 1 {name=l26 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 100 -30 0 0 {name=l27 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 140 -60 0 1 {name=l28 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 160 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 380 -200 0 0 {name=XN2 cell=cmfb_sc device=switch}
C {lab_pin.sym} 400 -230 0 1 {name=l30 sig_type=std_logic lab=SPT}
C {lab_pin.sym} 360 -200 0 0 {name=l31 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 -170 0 1 {name=l32 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 -200 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 380 -30 0 0 {name=XP2 cell=cmfb_sc device=switch}
C {lab_pin.sym} 400 0 0 1 {name=l34 sig_type=std_logic lab=SPT}
C {lab_pin.sym} 360 -30 0 0 {name=l35 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 400 -60 0 1 {name=l36 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 640 -200 0 0 {name=XN3 cell=cmfb_sc device=switch}
C {lab_pin.sym} 660 -230 0 1 {name=l38 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 620 -200 0 0 {name=l39 sig_type=std_logic lab=P1}
C {lab_pin.sym} 660 -170 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 -200 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 640 -30 0 0 {name=XP3 cell=cmfb_sc device=switch}
C {lab_pin.sym} 660 0 0 1 {name=l42 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 620 -30 0 0 {name=l43 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 660 -60 0 1 {name=l44 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 900 -200 0 0 {name=XN4 cell=cmfb_sc device=switch}
C {lab_pin.sym} 920 -230 0 1 {name=l46 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 880 -200 0 0 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 -170 0 1 {name=l48 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 940 -200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 900 -30 0 0 {name=XP4 cell=cmfb_sc device=switch}
C {lab_pin.sym} 920 0 0 1 {name=l50 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 880 -30 0 0 {name=l51 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 920 -60 0 1 {name=l52 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 940 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {Phase 2: bottoms to the outputs, tops to VCMFB} 40 100 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 180 0 0 {name=XN5 cell=cmfb_sc device=switch}
C {lab_pin.sym} 140 150 0 1 {name=l54 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 100 180 0 0 {name=l55 sig_type=std_logic lab=P2}
C {lab_pin.sym} 140 210 0 1 {name=l56 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 160 180 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 120 350 0 0 {name=XP5 cell=cmfb_sc device=switch}
C {lab_pin.sym} 140 380 0 1 {name=l58 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 100 350 0 0 {name=l59 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 140 320 0 1 {name=l60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 160 350 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 380 180 0 0 {name=XN6 cell=cmfb_sc device=switch}
C {lab_pin.sym} 400 150 0 1 {name=l62 sig_type=std_logic lab=SPT}
C {lab_pin.sym} 360 180 0 0 {name=l63 sig_type=std_logic lab=P2}
C {lab_pin.sym} 400 210 0 1 {name=l64 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 420 180 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 380 350 0 0 {name=XP6 cell=cmfb_sc device=switch}
C {lab_pin.sym} 400 380 0 1 {name=l66 sig_type=std_logic lab=SPT}
C {lab_pin.sym} 360 350 0 0 {name=l67 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 400 320 0 1 {name=l68 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 420 350 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 640 180 0 0 {name=XN7 cell=cmfb_sc device=switch}
C {lab_pin.sym} 660 150 0 1 {name=l70 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 620 180 0 0 {name=l71 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 210 0 1 {name=l72 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 180 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 640 350 0 0 {name=XP7 cell=cmfb_sc device=switch}
C {lab_pin.sym} 660 380 0 1 {name=l74 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 620 350 0 0 {name=l75 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 660 320 0 1 {name=l76 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 350 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/nfet.sym} 900 180 0 0 {name=XN8 cell=cmfb_sc device=switch}
C {lab_pin.sym} 920 150 0 1 {name=l78 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 880 180 0 0 {name=l79 sig_type=std_logic lab=P2}
C {lab_pin.sym} 920 210 0 1 {name=l80 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 940 180 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 900 350 0 0 {name=XP8 cell=cmfb_sc device=switch}
C {lab_pin.sym} 920 380 0 1 {name=l82 sig_type=std_logic lab=SNT}
C {lab_pin.sym} 880 350 0 0 {name=l83 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 320 0 1 {name=l84 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 940 350 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {Row-end dummies} 40 480 0 0 0.3 0.3 {}
C {devices/nfet.sym} 120 560 0 0 {name=XDN cell=cmfb_sc device=dummy}
C {lab_pin.sym} 140 530 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 560 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 590 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 560 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/pfet.sym} 380 560 0 0 {name=XDP cell=cmfb_sc device=dummy}
C {lab_pin.sym} 400 590 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 560 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 530 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 560 0 1 {name=l93 sig_type=std_logic lab=VDD}
