capcc_int2_ratio: each group's own plate capacitance in the extracted capcc_int2, every top plate at AC ground
* Plain ngspice deck standing in for an xschem schematic. The unit counts cs2_units, cd2_units and ci2_units
* come from the kit's design/<kit>/bench.param, which signoff includes in every run.
* Every top plate sits at AC ground while one group's bottom plate is driven, so the figures hold each
* group's top-to-bottom capacitance only: coupling between top plates, or from a top plate to VSS, adds
* nothing to them.

Xdut csp_t csp_b cdp_t cdp_b cip_t cip_b csn_t csn_b cdn_t cdn_b cin_t cin_b 0 capcc_int2

* Hold top plates at AC ground
* 0 V sources that carry each group's current
Vtsp csp_t 0 0
Vtdp cdp_t 0 0
Vtip cip_t 0 0
Vtsn csn_t 0 0
Vtdn cdn_t 0 0
Vtin cin_t 0 0

* Add bottom-plate drives, all off
Vbsp csp_b 0 0 ac 0
Vbdp cdp_b 0 0 ac 0
Vbip cip_b 0 0 ac 0
Vbsn csn_b 0 0 ac 0
Vbdn cdn_b 0 0 ac 0
Vbin cin_b 0 0 ac 0

.control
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
.endc
.end
