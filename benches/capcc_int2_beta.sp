capcc_int2_beta: integrating-phase feedback factor of the extracted capcc_int2, every coupling in
* Plain ngspice deck standing in for an xschem schematic. The unit counts cs2_units, cd2_units and ci2_units come
* from the kit's design/<kit>/bench.param, which signoff includes in every run.
* While the second integrator integrates, the tops of Cs2, Cd2 and Ci2 of each side form its summing node,
* the Ci2 bottoms are the OTA's outputs, and the Cs2 and Cd2 bottoms sit at AC ground. The
* outputs are driven differentially and each summing node floats, so its voltage over its output's is
* that side's feedback factor with every extracted coupling in.
* A second run adds 100 fF from each summing node to ground. 1/beta is linear in that load, so the two
* runs give each node's feedback capacitance (cf_ff) and total capacitance (csum_ff). With them the bench
* adds ota_allowance_int2_ff of bench.param, the OTA's input and switches, to each node (beta_ota_ratio).

Xdut sum_p csp_b sum_p cdp_b sum_p out_p sum_n csn_b sum_n cdn_b sum_n out_n 0 capcc_int2

* Drive the outputs differentially
Voutp out_p 0 0 ac 0.5
Voutn out_n 0 0 ac -0.5

* Hold the sampling bottoms at AC ground
Vbsp csp_b 0 0
Vbdp cdp_b 0 0
Vbsn csn_b 0 0
Vbdn cdn_b 0 0

* Give the summing nodes a DC path
* 1 Tohm is about 1e-6 of the nodes' impedance at the test frequency
Rsp sum_p 0 1e12
Rsn sum_n 0 1e12

* Read the OTA's allowance
.csparam ota_ff = {ota_allowance_int2_ff}

* Add the trial load, 1 aF at first
Cxp sum_p 0 1e-18
Cxn sum_n 0 1e-18

.control
set num_threads=1

* Measure each side's feedback factor
ac lin 1 1e5 1e5
let beta_free_p = real(v(sum_p)) / 0.5
let beta_free_n = real(v(sum_n)) / -0.5

* Repeat with 100 fF on each summing node
alter cxp = 100e-15
alter cxn = 100e-15
ac lin 1 1e5 1e5
let beta_load_p = real(v(sum_p)) / 0.5
let beta_load_n = real(v(sum_n)) / -0.5

* Bring the first run into this plot
* figures of an earlier plot print with its name and are not judged
let beta_p = ac1.beta_free_p
let beta_n = ac1.beta_free_n
let beta_ideal = ci2_units / (ci2_units + cs2_units + cd2_units)

* Derive each node's feedback and total capacitance
* 1/beta is the node's total over its feedback capacitance, so the added load over 1/beta's rise is Cf
let load = 100e-15 - 1e-18
let cf_p = load / (1 / beta_load_p - 1 / beta_p)
let cf_n = load / (1 / beta_load_n - 1 / beta_n)
let csum_p_ff = cf_p / beta_p * 1e15
let csum_n_ff = cf_n / beta_n * 1e15

* Add the OTA's allowance to each node
let beta_ota_p = 1 / (1 / beta_p + ota_ff * 1e-15 / cf_p)
let beta_ota_n = 1 / (1 / beta_n + ota_ff * 1e-15 / cf_n)

* Take the worse side
let beta_ratio = beta_p / beta_ideal
let csum_ff = csum_p_ff
let cf_ff = cf_p * 1e15
if beta_n < beta_p
  let beta_ratio = beta_n / beta_ideal
  let csum_ff = csum_n_ff
  let cf_ff = cf_n * 1e15
end
let beta_ota_ratio = beta_ota_p / beta_ideal
if beta_ota_n < beta_ota_p
  let beta_ota_ratio = beta_ota_n / beta_ideal
end

print beta_p beta_n beta_ideal beta_ratio csum_ff cf_ff beta_ota_ratio
.endc
.end
