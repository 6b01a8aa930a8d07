v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="capcc_ratio: each group's own plate capacitance in the extracted capcc_int1, every top plate at AC ground
* The unit counts cs1_units and ci1_units come from the kit's design/<kit>/bench.param, which signoff
* includes in every run.
* Every top plate sits at AC ground while one group's bottom plate is driven, so the figures hold each
* group's top-to-bottom capacitance only: coupling between top plates, or from a top plate to VSS, adds
* nothing to them."}
C {capcc_int1.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 320 10 0 1 {name=l1 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 160 10 0 0 {name=l2 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=cip_t}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=cip_b}
C {lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 160 50 0 0 {name=l6 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 320 70 0 1 {name=l7 sig_type=std_logic lab=cin_t}
C {lab_pin.sym} 160 70 0 0 {name=l8 sig_type=std_logic lab=cin_b}
C {gnd.sym} 160 90 0 0 {name=l9 lab=0}
T {Hold top plates at AC ground
0 V sources that carry each group's current} 500 -140 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Vtsp value="0"}
C {lab_pin.sym} 660 -30 0 1 {name=l10 sig_type=std_logic lab=csp_t}
C {gnd.sym} 660 30 0 0 {name=l11 lab=0}
C {vsource.sym} 820 0 0 0 {name=Vtip value="0"}
C {lab_pin.sym} 820 -30 0 1 {name=l12 sig_type=std_logic lab=cip_t}
C {gnd.sym} 820 30 0 0 {name=l13 lab=0}
C {vsource.sym} 980 0 0 0 {name=Vtsn value="0"}
C {lab_pin.sym} 980 -30 0 1 {name=l14 sig_type=std_logic lab=csn_t}
C {gnd.sym} 980 30 0 0 {name=l15 lab=0}
C {vsource.sym} 1140 0 0 0 {name=Vtin value="0"}
C {lab_pin.sym} 1140 -30 0 1 {name=l16 sig_type=std_logic lab=cin_t}
C {gnd.sym} 1140 30 0 0 {name=l17 lab=0}
T {Add bottom-plate drives, all off} 1300 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1460 0 0 0 {name=Vbsp value="0 ac 0"}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 sig_type=std_logic lab=csp_b}
C {gnd.sym} 1460 30 0 0 {name=l19 lab=0}
C {vsource.sym} 1620 0 0 0 {name=Vbip value="0 ac 0"}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 sig_type=std_logic lab=cip_b}
C {gnd.sym} 1620 30 0 0 {name=l21 lab=0}
C {vsource.sym} 1780 0 0 0 {name=Vbsn value="0 ac 0"}
C {lab_pin.sym} 1780 -30 0 1 {name=l22 sig_type=std_logic lab=csn_b}
C {gnd.sym} 1780 30 0 0 {name=l23 lab=0}
C {vsource.sym} 1940 0 0 0 {name=Vbin value="0 ac 0"}
C {lab_pin.sym} 1940 -30 0 1 {name=l24 sig_type=std_logic lab=cin_b}
C {gnd.sym} 1940 30 0 0 {name=l25 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
let w = 2*pi*1e5

* Drive one group at a time
alter @vbsp[acmag] = 1
ac lin 1 1e5 1e5
let csp = abs(imag(i(vtsp)))/w
alter @vbsp[acmag] = 0
alter @vbip[acmag] = 1
ac lin 1 1e5 1e5
let cip = abs(imag(i(vtip)))/w
alter @vbip[acmag] = 0
alter @vbsn[acmag] = 1
ac lin 1 1e5 1e5
let csn = abs(imag(i(vtsn)))/w
alter @vbsn[acmag] = 0
alter @vbin[acmag] = 1
ac lin 1 1e5 1e5
let cin = abs(imag(i(vtin)))/w

* Compare ratios with unit counts
let c_unit_ff = ac1.csp / cs1_units * 1e15
let ratio_p = ac2.cip / ac1.csp
let ratio_n = ac4.cin / ac3.csn
let err_p = abs(ratio_p / (ci1_units / cs1_units) - 1) * 100
let err_n = abs(ratio_n / (ci1_units / cs1_units) - 1) * 100
let ratio_err_pct = err_p
if err_n > err_p
  let ratio_err_pct = err_n
end

* Compare P with N sides
let mis_s = abs(ac1.csp / ac3.csn - 1) * 100
let mis_i = abs(ac2.cip / ac4.cin - 1) * 100
let pn_mismatch_pct = mis_s
if mis_i > mis_s
  let pn_mismatch_pct = mis_i
end

print c_unit_ff ratio_p ratio_n ratio_err_pct pn_mismatch_pct
.endc"}
