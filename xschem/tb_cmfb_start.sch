v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -1500 -900 0 0 {name=TITLE only_toplevel=false place=header value="cmfb_start: the output common mode of ota_fc reaching VCM under its clocked cmfb_sc from four power-up starts
* Kit values (ota_input_common_mode, ota_bias_current, ota_output_common_mode, ota_load_ff, clock_frequency,
* nonoverlap, cs1_units, ci1_units, record_start_cycles) come from the kit's design/<kit>/bench.param, which
* signoff includes in every run.
* The loop is cmfb's: the first integrator's with no step, every Cs1 bottom at the common mode. VCMFB starts
* at VSS or at VDD and the outputs at VSS or at VDD, so the sampling units must first carry the sinks' gate
* across most of the supply; the cmfb bench starts VCMFB at the sinks' bias instead.
* Ideal, as in cmfb: the supply, IBIAS, VCM and the input common mode; the clock phases and their inverses;
* the four switches on the Cs1 tops (S elements, 10 ohm on, 1 Tohm off); and the reset switches that hold the
* summing nodes at the input common mode and VCMFB at its start level until 1 ns, then open. The CMFB's
* switches are its own transistors."}
C {code_shown.sym} -1500 -639 0 0 {name=PARAMETERS only_toplevel=false place=header value="* Set the clock's timing
.param clock_period = \{1 / clock_frequency\}
.param clock_edge = 1n
.param phase_width = \{clock_period / 2 - nonoverlap - clock_edge\}

* Start VCMFB at VSS and the outputs at VDD
* levels as fractions of vdd; the control block sets the other three starts by alterparam
.param cmfb_start_level = 0
.param output_start_level = 1

* Read values for the control block
.csparam clock_period_s = \{clock_period\}
.csparam output_common_mode = \{ota_output_common_mode\}
.csparam record_start = \{record_start_cycles\}"}
C {code_shown.sym} -1500 -321 0 0 {name=MODELS only_toplevel=false place=header value="* Switch the sampling capacitors' tops
* ideal switches, closed above vdd/2 on their phase
.model phase_switch SW(vt=\{vdd / 2\} vh=0 ron=10 roff=1e12)"}
T {The OTA, its CMFB and the first array
the Cs1 bottoms sit at the common mode} 40 -140 0 0 0.3 0.3 {}
C {ota_fc.sym} 240 0 0 0 {name=Xota}
C {lab_pin.sym} 160 10 0 0 {name=l1 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 160 30 0 0 {name=l2 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 320 10 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 50 0 0 {name=l5 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 160 70 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 160 110 0 0 {name=l8 lab=0}
C {cmfb_sc.sym} 540 0 0 0 {name=Xcmfb}
C {lab_pin.sym} 460 10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 10 0 1 {name=l11 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 460 50 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 90 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 110 0 0 {name=l15 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 130 0 0 {name=l16 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 150 0 0 {name=l17 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 460 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {gnd.sym} 460 190 0 0 {name=l19 lab=0}
C {capcc_int1.sym} 840 0 0 0 {name=Xarray}
C {lab_pin.sym} 920 10 0 1 {name=l20 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 760 10 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 760 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 50 0 1 {name=l24 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 760 50 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 70 0 1 {name=l26 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 760 70 0 0 {name=l27 sig_type=std_logic lab=outn}
C {gnd.sym} 760 90 0 0 {name=l28 lab=0}
T {Load each output} 1100 -115 0 0 0.3 0.3 {}
C {capa.sym} 1260 0 0 0 {name=Cloadp value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1260 -30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {gnd.sym} 1260 30 0 0 {name=l30 lab=0}
C {capa.sym} 1420 0 0 0 {name=Cloadn value="\{ota_load_ff * 1e-15\}"}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=outn}
C {gnd.sym} 1420 30 0 0 {name=l32 lab=0}
T {Supply, bias and common modes} 1580 -115 0 0 0.3 0.3 {}
C {vsource.sym} 1740 0 0 0 {name=Vsup value="\{vdd\}"}
C {lab_pin.sym} 1740 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {gnd.sym} 1740 30 0 0 {name=l34 lab=0}
C {isource.sym} 1900 0 0 0 {name=Ibias value="\{ota_bias_current\}"}
C {lab_pin.sym} 1900 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 30 0 1 {name=l36 sig_type=std_logic lab=ibias}
C {vsource.sym} 2060 0 0 0 {name=Vcm value="\{ota_output_common_mode\}"}
C {lab_pin.sym} 2060 -30 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {gnd.sym} 2060 30 0 0 {name=l38 lab=0}
C {vsource.sym} 2220 0 0 0 {name=Vtop value="\{ota_input_common_mode\}"}
C {lab_pin.sym} 2220 -30 0 1 {name=l39 sig_type=std_logic lab=top_cm}
C {gnd.sym} 2220 30 0 0 {name=l40 lab=0}
C {vsource.sym} 2380 0 0 0 {name=Vstart value="\{cmfb_start_level * vdd\}"}
C {lab_pin.sym} 2380 -30 0 1 {name=l79 sig_type=std_logic lab=cmfb_start}
C {gnd.sym} 2380 30 0 0 {name=l80 lab=0}
T {Clock the phases
P1 rises first; the gap between one phase's fall and the other's rise is nonoverlap, edge middle to middle} 40 360 0 0 0.3 0.3 {}
C {vsource.sym} 200 500 0 0 {name=Vp1 value="PULSE(0 \{vdd\} \{nonoverlap / 2\} \{clock_edge\} \{clock_edge\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 200 470 0 1 {name=l41 sig_type=std_logic lab=p1}
C {gnd.sym} 200 530 0 0 {name=l42 lab=0}
C {vsource.sym} 360 500 0 0 {name=Vp2 value="PULSE(0 \{vdd\} \{clock_period / 2 + nonoverlap / 2\} \{clock_edge\} \{clock_edge\} \{phase_width\} \{clock_period\})"}
C {lab_pin.sym} 360 470 0 1 {name=l43 sig_type=std_logic lab=p2}
C {gnd.sym} 360 530 0 0 {name=l44 lab=0}
C {devices/behavioural.sym} 520 500 0 0 {name=Bp1b value="V = vdd - v(p1)"}
C {lab_pin.sym} 520 470 0 1 {name=l45 sig_type=std_logic lab=p1b}
C {gnd.sym} 520 530 0 0 {name=l46 lab=0}
C {devices/behavioural.sym} 680 500 0 0 {name=Bp2b value="V = vdd - v(p2)"}
C {lab_pin.sym} 680 470 0 1 {name=l47 sig_type=std_logic lab=p2b}
C {gnd.sym} 680 530 0 0 {name=l48 lab=0}
T {Switch the sampling capacitors' tops
ideal switches, closed above vdd/2 on their phase} 1436 360 0 0 0.3 0.3 {}
C {switch_ngspice.sym} 1636 500 0 0 {name=S1p model=phase_switch device_model=""}
C {lab_pin.sym} 1636 470 0 1 {name=l49 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 1636 530 0 1 {name=l50 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 1596 500 0 0 {name=l51 sig_type=std_logic lab=p1}
C {gnd.sym} 1596 520 0 0 {name=l52 lab=0}
C {switch_ngspice.sym} 1796 500 0 0 {name=S2p model=phase_switch device_model=""}
C {lab_pin.sym} 1796 470 0 1 {name=l53 sig_type=std_logic lab=csp_t}
C {lab_pin.sym} 1796 530 0 1 {name=l54 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1756 500 0 0 {name=l55 sig_type=std_logic lab=p2}
C {gnd.sym} 1756 520 0 0 {name=l56 lab=0}
C {switch_ngspice.sym} 1956 500 0 0 {name=S1n model=phase_switch device_model=""}
C {lab_pin.sym} 1956 470 0 1 {name=l57 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 1956 530 0 1 {name=l58 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 1916 500 0 0 {name=l59 sig_type=std_logic lab=p1}
C {gnd.sym} 1916 520 0 0 {name=l60 lab=0}
C {switch_ngspice.sym} 2116 500 0 0 {name=S2n model=phase_switch device_model=""}
C {lab_pin.sym} 2116 470 0 1 {name=l61 sig_type=std_logic lab=csn_t}
C {lab_pin.sym} 2116 530 0 1 {name=l62 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2076 500 0 0 {name=l63 sig_type=std_logic lab=p2}
C {gnd.sym} 2076 520 0 0 {name=l64 lab=0}
T {Release the floating nodes after the operating point
a reset switch, closed for the first nanosecond, holds each summing node at the pair's common mode and
VCMFB at its start level} 40 685 0 0 0.3 0.3 {}
C {vsource.sym} 200 850 0 0 {name=Vreset value="PWL(0 \{vdd\} 1n \{vdd\} 1.1n 0)"}
C {lab_pin.sym} 200 820 0 1 {name=l65 sig_type=std_logic lab=reset}
C {gnd.sym} 200 880 0 0 {name=l66 lab=0}
C {switch_ngspice.sym} 400 850 0 0 {name=Srsump model=phase_switch device_model=""}
C {lab_pin.sym} 400 820 0 1 {name=l67 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 400 880 0 1 {name=l68 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 360 850 0 0 {name=l69 sig_type=std_logic lab=reset}
C {gnd.sym} 360 870 0 0 {name=l70 lab=0}
C {switch_ngspice.sym} 560 850 0 0 {name=Srsumn model=phase_switch device_model=""}
C {lab_pin.sym} 560 820 0 1 {name=l71 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 560 880 0 1 {name=l72 sig_type=std_logic lab=top_cm}
C {lab_pin.sym} 520 850 0 0 {name=l73 sig_type=std_logic lab=reset}
C {gnd.sym} 520 870 0 0 {name=l74 lab=0}
C {switch_ngspice.sym} 720 850 0 0 {name=Srcmfb model=phase_switch device_model=""}
C {lab_pin.sym} 720 820 0 1 {name=l75 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 720 880 0 1 {name=l76 sig_type=std_logic lab=cmfb_start}
C {lab_pin.sym} 680 850 0 0 {name=l77 sig_type=std_logic lab=reset}
C {gnd.sym} 680 870 0 0 {name=l78 lab=0}
C {code_shown.sym} 2700 -900 0 0 {name=INITIAL only_toplevel=false value="* Start the outputs at a rail
* without uic, so the operating point holds them there and reaches an extracted net's every piece
.ic v(outp)=\{output_start_level * vdd\} v(outn)=\{output_start_level * vdd\}"}
C {code_shown.sym} 2700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1

* Run twice the records' start
* the common mode must come within 5 mV by record_start_cycles and stay there as long again
let cycles = 2 * record_start
let stop_time = cycles * clock_period_s
let window_v = 5e-3
save outp outn vcmfb

* Start four ways
* VCMFB at VSS, then at VDD, each with the outputs at VDD, then at VSS
set counts = ( )
foreach cmfb_level 0 1
  foreach output_level 1 0
    alterparam cmfb_start_level = $cmfb_level
    alterparam output_start_level = $output_level
    reset
    tran 0.5n $&stop_time 0 1n
    let cm = (v(outp) + v(outn)) / 2 - output_common_mode

    * Count the cycles to 5 mV
    * from the error at each cycle's end, in the gap after P2 before P1 rises, read back from the last cycle:
    * the count is the first cycle from which it stays within 5 mV, and past the run if the last one is out
    let settle = 1
    let n = cycles
    while n > 0
      let at_time = n * clock_period_s
      meas tran cycle_end_cm_v find cm at=$&at_time
      if abs(cycle_end_cm_v) > window_v
        let settle = n + 1
        break
      end
      let n = n - 1
    end
    set counts = ( $counts "$&settle" )
  end
end

* Name each start's count
let vcmfb_vss_out_vdd_cycles = $counts[1]
let vcmfb_vss_out_vss_cycles = $counts[2]
let vcmfb_vdd_out_vdd_cycles = $counts[3]
let vcmfb_vdd_out_vss_cycles = $counts[4]

* Take the worst start
compose start_counts values $counts
let cmfb_start_cycles = vecmax(start_counts)
let vcmfb_v = v(vcmfb)[length(cm) - 1]

print cmfb_start_cycles vcmfb_vss_out_vdd_cycles vcmfb_vss_out_vss_cycles vcmfb_vdd_out_vdd_cycles vcmfb_vdd_out_vss_cycles vcmfb_v
.endc"}
