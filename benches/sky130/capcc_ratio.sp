capcc_ratio: each group's capacitance in the extracted capcc_int1, from the AC current into its top plate
* Plain ngspice deck (xschem schematic not drawn yet). ncs and nci below are the unit counts of design/sky130/sizes.tcl.

Xdut csp_t csp_b cip_t cip_b csn_t csn_b cin_t cin_b 0 capcc_int1
* Top plates held at AC ground by 0 V sources that carry the current; bottom plates driven one group at a time.
Vtsp csp_t 0 0
Vtip cip_t 0 0
Vtsn csn_t 0 0
Vtin cin_t 0 0
Vbsp csp_b 0 0 ac 0
Vbip cip_b 0 0 ac 0
Vbsn csn_b 0 0 ac 0
Vbin cin_b 0 0 ac 0
.control
set num_threads=1
let w = 2*pi*1e5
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
* Unit counts, set here in the last analysis's plot where the figures are computed.
let ncs = 5
let nci = 24
let c_unit_ff = ac1.csp / ncs * 1e15
let ratio_p = ac2.cip / ac1.csp
let ratio_n = ac4.cin / ac3.csn
let err_p = abs(ratio_p / (nci / ncs) - 1) * 100
let err_n = abs(ratio_n / (nci / ncs) - 1) * 100
let ratio_err_pct = err_p
if err_n > err_p
  let ratio_err_pct = err_n
end
let mis_s = abs(ac1.csp / ac3.csn - 1) * 100
let mis_i = abs(ac2.cip / ac4.cin - 1) * 100
let pn_mismatch_pct = mis_s
if mis_i > mis_s
  let pn_mismatch_pct = mis_i
end
print c_unit_ff ratio_p ratio_n ratio_err_pct pn_mismatch_pct
.endc
.end
