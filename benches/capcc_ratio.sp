capcc_ratio: each group's own plate capacitance in the extracted capcc_int1, every top plate at AC ground
* Plain ngspice deck standing in for an xschem schematic. The unit counts cs1_units and ci1_units come
* from the kit's design/<kit>/bench.param, which signoff includes in every run.
* Every top plate sits at AC ground while one group's bottom plate is driven, so the figures hold each
* group's top-to-bottom capacitance only: coupling between top plates, or from a top plate to VSS, adds
* nothing to them.

Xdut csp_t csp_b cip_t cip_b csn_t csn_b cin_t cin_b 0 capcc_int1

* Hold top plates at AC ground
* 0 V sources that carry each group's current
Vtsp csp_t 0 0
Vtip cip_t 0 0
Vtsn csn_t 0 0
Vtin cin_t 0 0

* Add bottom-plate drives, all off
Vbsp csp_b 0 0 ac 0
Vbip cip_b 0 0 ac 0
Vbsn csn_b 0 0 ac 0
Vbin cin_b 0 0 ac 0

.control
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
.endc
.end
