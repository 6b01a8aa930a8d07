v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="capcc_int2_beta: integrating-phase feedback factor of the extracted capcc_int2, every coupling in
* The unit counts cs2_units, cd2_units and ci2_units come from the kit's design/<kit>/bench.param, which
* signoff includes in every run.
* While the second integrator integrates, the tops of Cs2, Cd2 and Ci2 of each side form its summing node,
* the Ci2 bottoms are the OTA's outputs, and the Cs2 and Cd2 bottoms sit at AC ground. The
* outputs are driven differentially and each summing node floats, so its voltage over its output's is
* that side's feedback factor with every extracted coupling in.
* A second run adds 100 fF from each summing node to ground. 1/beta is linear in that load, so the two
* runs give each node's feedback capacitance (cf_ff) and total capacitance (csum_ff). With them the bench
* adds ota_allowance_int2_ff of bench.param, the OTA's input and switches, to each node (beta_ota_ratio)."}
C {code_shown.sym} -1500 -620 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Read the OTA's allowance
.csparam ota_ff = \{ota_allowance_int2_ff\}"}
C {capcc_int2.sym} 240 0 0 0 {name=Xdut}
C {lab_pin.sym} 320 10 0 1 {name=l1 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 160 10 0 0 {name=l2 sig_type=std_logic lab=csp_b}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=cdp_b}
C {lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 160 50 0 0 {name=l6 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 320 70 0 1 {name=l7 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 70 0 0 {name=l8 sig_type=std_logic lab=csn_b}
C {lab_pin.sym} 320 90 0 1 {name=l9 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 90 0 0 {name=l10 sig_type=std_logic lab=cdn_b}
C {lab_pin.sym} 320 110 0 1 {name=l11 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 110 0 0 {name=l12 sig_type=std_logic lab=out_n}
C {gnd.sym} 160 130 0 0 {name=l13 lab=0}
T {Drive the outputs differentially} 500 -115 0 0 0.3 0.3 {}
C {vsource.sym} 660 0 0 0 {name=Voutp value="0 ac 0.5"}
C {lab_pin.sym} 660 -30 0 1 {name=l14 sig_type=std_logic lab=out_p}
C {gnd.sym} 660 30 0 0 {name=l15 lab=0}
C {vsource.sym} 820 0 0 0 {name=Voutn value="0 ac -0.5"}
C {lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=out_n}
C {gnd.sym} 820 30 0 0 {name=l17 lab=0}
T {Hold the sampling bottoms at AC ground} 1008 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1168 0 0 0 {name=Vbsp value="0"}
C {lab_pin.sym} 1168 -30 0 1 {name=l18 sig_type=std_logic lab=csp_b}
C {gnd.sym} 1168 30 0 0 {name=l19 lab=0}
C {vsource.sym} 1328 0 0 0 {name=Vbdp value="0"}
C {lab_pin.sym} 1328 -30 0 1 {name=l20 sig_type=std_logic lab=cdp_b}
C {gnd.sym} 1328 30 0 0 {name=l21 lab=0}
C {vsource.sym} 1488 0 0 0 {name=Vbsn value="0"}
C {lab_pin.sym} 1488 -30 0 1 {name=l22 sig_type=std_logic lab=csn_b}
C {gnd.sym} 1488 30 0 0 {name=l23 lab=0}
C {vsource.sym} 1648 0 0 0 {name=Vbdn value="0"}
C {lab_pin.sym} 1648 -30 0 1 {name=l24 sig_type=std_logic lab=cdn_b}
C {gnd.sym} 1648 30 0 0 {name=l25 lab=0}
T {Give the summing nodes a DC path
1 Tohm is about 1e-6 of the nodes' impedance at the test frequency} 40 300 0 0 0.3 0.3 {}
C {res.sym} 200 440 0 0 {name=Rsp value="1e12"}
C {lab_pin.sym} 200 410 0 1 {name=l26 sig_type=std_logic lab=sum_p}
C {gnd.sym} 200 470 0 0 {name=l27 lab=0}
C {res.sym} 360 440 0 0 {name=Rsn value="1e12"}
C {lab_pin.sym} 360 410 0 1 {name=l28 sig_type=std_logic lab=sum_n}
C {gnd.sym} 360 470 0 0 {name=l29 lab=0}
T {Add the trial load, 1 aF at first} 956 325 0 0 0.3 0.3 {}
C {capa.sym} 1116 440 0 0 {name=Cxp value="1e-18"}
C {lab_pin.sym} 1116 410 0 1 {name=l30 sig_type=std_logic lab=sum_p}
C {gnd.sym} 1116 470 0 0 {name=l31 lab=0}
C {capa.sym} 1276 440 0 0 {name=Cxn value="1e-18"}
C {lab_pin.sym} 1276 410 0 1 {name=l32 sig_type=std_logic lab=sum_n}
C {gnd.sym} 1276 470 0 0 {name=l33 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=CONTROL only_toplevel=false value=".control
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
.endc"}
