* cmfb_sc (SG13G2): the OTA's switched-capacitor common-mode feedback. Sensing units CCP and CCN hold VCMFB
* against the outputs; sampling units CSP and CSN take VCM and VBIAS in phase 1 and join the sensing units
* in phase 2. Top plates face VCMFB. Written by hand to match design/sg13g2/sizes.tcl (provisional sizes).
.subckt cmfb_sc OUTP OUTN VCMFB VCM VBIAS P1 P1B P2 P2B VDD VSS
* Sensing and sampling units, top plate first
XCCP VCMFB OUTP cap_cmim w=5u l=5u m=1
XCCN VCMFB OUTN cap_cmim w=5u l=5u m=1
XCSP SPT SPB cap_cmim w=5u l=5u m=1
XCSN SNT SNB cap_cmim w=5u l=5u m=1
* The dummy ring of the 2 x 2 array, both plates on VSS
XCD VSS VSS cap_cmim w=5u l=5u m=12
* Phase 1: bottoms to VCM, tops to VBIAS
XN1 SPB P1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP1 SPB P1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN2 SPT P1 VBIAS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP2 SPT P1B VBIAS VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN3 SNB P1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP3 SNB P1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN4 SNT P1 VBIAS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP4 SNT P1B VBIAS VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
* Phase 2: bottoms to the outputs, tops to VCMFB
XN5 SPB P2 OUTP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP5 SPB P2B OUTP VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN6 SPT P2 VCMFB VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP6 SPT P2B VCMFB VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN7 SNB P2 OUTN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP7 SNB P2B OUTN VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XN8 SNT P2 VCMFB VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP8 SNT P2B VCMFB VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
* Row-end dummies
XDN VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2
XDP VDD VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=2
.ends
