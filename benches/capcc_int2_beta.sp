capcc_int2_beta: integrating-phase feedback factor of the extracted capcc_int2, every coupling in
* Plain ngspice deck standing in for an xschem schematic. The unit counts cs2_units, cd2_units and ci2_units come
* from the kit's design/<kit>/bench.param, which signoff includes in every run.
* While the second integrator integrates, the tops of Cs2, Cd2 and Ci2 of each side form its summing node,
* the Ci2 bottoms are the OTA's outputs, and the Cs2 and Cd2 bottoms sit at AC ground. The
* outputs are driven differentially and each summing node floats, so its voltage over its output's is
* that side's feedback factor with every extracted coupling in.
* A second run adds 100 fF from each summing node to ground. 1/beta is linear in that load, so the two
* runs give each node's feedback capacitance, its total capacitance and the load it can still take
* (allowance_ff) before beta falls to 0.95 of its ideal: the share left for the OTA's input and switches.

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

* Add the trial load, off at first
Cxp sum_p 0 1e-18
Cxn sum_n 0 1e-18

.control
set num_threads=1

* Measure each side's feedback factor
ac lin 1 1e5 1e5
let beta_p = real(v(sum_p)) / 0.5
let beta_n = real(v(sum_n)) / -0.5
let beta_ideal = ci2_units / (ci2_units + cs2_units + cd2_units)

* Repeat with 100 fF on each summing node
alter cxp = 100e-15
alter cxn = 100e-15
ac lin 1 1e5 1e5
let beta_p_load = real(v(sum_p)) / 0.5
let beta_n_load = real(v(sum_n)) / -0.5

* Derive each node's feedback and total capacitance
let cf_p = 100e-15 / (1 / beta_p_load - 1 / ac1.beta_p)
let cf_n = 100e-15 / (1 / beta_n_load - 1 / ac1.beta_n)
let csum_p_ff = cf_p / ac1.beta_p * 1e15
let csum_n_ff = cf_n / ac1.beta_n * 1e15

* Take the worse side
let beta_worst = ac1.beta_p
let csum_ff = csum_p_ff
let allowance_ff = cf_p * (1 / (0.95 * ac1.beta_ideal) - 1 / ac1.beta_p) * 1e15
if ac1.beta_n < ac1.beta_p
  let beta_worst = ac1.beta_n
  let csum_ff = csum_n_ff
  let allowance_ff = cf_n * (1 / (0.95 * ac1.beta_ideal) - 1 / ac1.beta_n) * 1e15
end
let beta_ratio = beta_worst / ac1.beta_ideal

print ac1.beta_p ac1.beta_n ac1.beta_ideal beta_ratio csum_p_ff csum_n_ff csum_ff allowance_ff
.endc
.end
