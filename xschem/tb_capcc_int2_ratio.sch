v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="capcc_int2_ratio: each group's own plate capacitance in the extracted capcc_int2, every top plate at AC ground
* The unit counts cs2_units, cd2_units and ci2_units come from the kit's design/<kit>/bench.param, which
* signoff includes in every run.
* Every top plate sits at AC ground while one group's bottom plate is driven, so the figures hold each
* group's top-to-bottom capacitance only: coupling between top plates, or from a top plate to VSS, adds
* nothing to them."}
C {capcc_int2.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 320 10 0 1 {name=l1 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 160 10 0 0 {name=l2 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=cdp_t}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=cdp_b}
C {lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=cip_t}
C {lab_pin.sym} 160 50 0 0 {name=l6 sig_type=std_logic lab=cip_b}
C {lab_pin.sym} 320 70 0 1 {name=l7 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 160 70 0 0 {name=l8 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 320 90 0 1 {name=l9 sig_type=std_logic lab=cdn_t}
C {lab_pin.sym} 160 90 0 0 {name=l10 sig_type=std_logic lab=cdn_b}
C {lab_pin.sym} 320 110 0 1 {name=l11 sig_type=std_logic lab=cin_t}
C {lab_pin.sym} 160 110 0 0 {name=l12 sig_type=std_logic lab=cin_b}
C {gnd.sym} 160 130 0 0 {name=l13 lab=0}
T {Hold top plates at AC ground
0 V sources that carry each group's current} 500 -140 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Vtsp value="0"}
C {lab_pin.sym} 660 -30 0 1 {name=l14 sig_type=std_logic lab=csp_t}
C {gnd.sym} 660 30 0 0 {name=l15 lab=0}
C {vsource.sym} 820 0 0 0 {name=Vtdp value="0"}
C {lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=cdp_t}
C {gnd.sym} 820 30 0 0 {name=l17 lab=0}
C {vsource.sym} 980 0 0 0 {name=Vtip value="0"}
C {lab_pin.sym} 980 -30 0 1 {name=l18 sig_type=std_logic lab=cip_t}
C {gnd.sym} 980 30 0 0 {name=l19 lab=0}
C {vsource.sym} 1140 0 0 0 {name=Vtsn value="0"}
C {lab_pin.sym} 1140 -30 0 1 {name=l20 sig_type=std_logic lab=csn_t}
C {gnd.sym} 1140 30 0 0 {name=l21 lab=0}
C {vsource.sym} 1300 0 0 0 {name=Vtdn value="0"}
C {lab_pin.sym} 1300 -30 0 1 {name=l22 sig_type=std_logic lab=cdn_t}
C {gnd.sym} 1300 30 0 0 {name=l23 lab=0}
C {vsource.sym} 1460 0 0 0 {name=Vtin value="0"}
C {lab_pin.sym} 1460 -30 0 1 {name=l24 sig_type=std_logic lab=cin_t}
C {gnd.sym} 1460 30 0 0 {name=l25 lab=0}
T {Add bottom-plate drives, all off} 40 325 0 0 0.3 0.3 {}
C {vsource.sym} 200 440 0 0 {name=Vbsp value="0 ac 0"}
C {lab_pin.sym} 200 410 0 1 {name=l26 sig_type=std_logic lab=csp_b}
C {gnd.sym} 200 470 0 0 {name=l27 lab=0}
C {vsource.sym} 360 440 0 0 {name=Vbdp value="0 ac 0"}
C {lab_pin.sym} 360 410 0 1 {name=l28 sig_type=std_logic lab=cdp_b}
C {gnd.sym} 360 470 0 0 {name=l29 lab=0}
C {vsource.sym} 520 440 0 0 {name=Vbip value="0 ac 0"}
C {lab_pin.sym} 520 410 0 1 {name=l30 sig_type=std_logic lab=cip_b}
C {gnd.sym} 520 470 0 0 {name=l31 lab=0}
C {vsource.sym} 680 440 0 0 {name=Vbsn value="0 ac 0"}
C {lab_pin.sym} 680 410 0 1 {name=l32 sig_type=std_logic lab=csn_b}
C {gnd.sym} 680 470 0 0 {name=l33 lab=0}
C {vsource.sym} 840 440 0 0 {name=Vbdn value="0 ac 0"}
C {lab_pin.sym} 840 410 0 1 {name=l34 sig_type=std_logic lab=cdn_b}
C {gnd.sym} 840 470 0 0 {name=l35 lab=0}
C {vsource.sym} 1000 440 0 0 {name=Vbin value="0 ac 0"}
C {lab_pin.sym} 1000 410 0 1 {name=l36 sig_type=std_logic lab=cin_b}
C {gnd.sym} 1000 470 0 0 {name=l37 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
let w = 2*pi*1e5

* Drive one group at a time
alter @vbsp[acmag] = 1
ac lin 1 1e5 1e5
let csp = abs(imag(i(vtsp)))/w
alter @vbsp[acmag] = 0
alter @vbdp[acmag] = 1
ac lin 1 1e5 1e5
let cdp = abs(imag(i(vtdp)))/w
alter @vbdp[acmag] = 0
alter @vbip[acmag] = 1
ac lin 1 1e5 1e5
let cip = abs(imag(i(vtip)))/w
alter @vbip[acmag] = 0
alter @vbsn[acmag] = 1
ac lin 1 1e5 1e5
let csn = abs(imag(i(vtsn)))/w
alter @vbsn[acmag] = 0
alter @vbdn[acmag] = 1
ac lin 1 1e5 1e5
let cdn = abs(imag(i(vtdn)))/w
alter @vbdn[acmag] = 0
alter @vbin[acmag] = 1
ac lin 1 1e5 1e5
let cin = abs(imag(i(vtin)))/w

* Compare Cs2/Ci2 with unit counts
let c_unit_ff = ac1.csp / cs2_units * 1e15
let cs_ratio_p = ac1.csp / ac3.cip
let cs_ratio_n = ac4.csn / ac6.cin
let cs_err_p = abs(cs_ratio_p / (cs2_units / ci2_units) - 1) * 100
let cs_err_n = abs(cs_ratio_n / (cs2_units / ci2_units) - 1) * 100
let cs_ratio_err_pct = cs_err_p
if cs_err_n > cs_err_p
  let cs_ratio_err_pct = cs_err_n
end

* Compare Cd2/Ci2 with unit counts
let cd_ratio_p = ac2.cdp / ac3.cip
let cd_ratio_n = ac5.cdn / ac6.cin
let cd_err_p = abs(cd_ratio_p / (cd2_units / ci2_units) - 1) * 100
let cd_err_n = abs(cd_ratio_n / (cd2_units / ci2_units) - 1) * 100
let cd_ratio_err_pct = cd_err_p
if cd_err_n > cd_err_p
  let cd_ratio_err_pct = cd_err_n
end

* Compare P with N sides
let mis_s = abs(ac1.csp / ac4.csn - 1) * 100
let mis_d = abs(ac2.cdp / ac5.cdn - 1) * 100
let mis_i = abs(ac3.cip / cin - 1) * 100
let pn_mismatch_pct = mis_s
if mis_d > pn_mismatch_pct
  let pn_mismatch_pct = mis_d
end
if mis_i > pn_mismatch_pct
  let pn_mismatch_pct = mis_i
end

print c_unit_ff cs_ratio_p cs_ratio_n cd_ratio_p cd_ratio_n cs_ratio_err_pct cd_ratio_err_pct pn_mismatch_pct
.endc"}
