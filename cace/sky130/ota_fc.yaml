# ota_fc on SKY130: CACE datasheet of the folded-cascode OTA
# Run it with `make datasheets KIT=sky130`, never with cace alone: cace/datasheet.py first writes the
# templates (the project's xschem benches with CACE's set-up and result blocks added), the corner headers
# and the symbols under build/cace/sky130/, which the paths below name. The bounds are the rows of
# signoff/dsm2-sky130.toml, each under the figure's own name; a figure without a row takes "any".
# A figure in %, uA or nV carries its unit in its display: CACE would scale a bound with such a unit into SI,
# and the bench's figure not.
name: ota_fc
description: >-
  Fully differential folded-cascode OTA with a pfet input pair, the integrators' amplifier of the
  second-order delta-sigma modulator, characterised by the project's own benches on the schematic netlists
PDK: sky130A
cace_format: 5.2

authorship:
  designer: labscaledloop
  company: labscaledloop
  license: Apache 2.0

paths:
  root: ../..
  schematic: xschem
  netlist: build/cace/sky130/netlist
  templates: build/cace/sky130/templates
  runs: build/cace/sky130/runs
  documentation: build/cace/sky130/documentation

pins:
  INP:
    description: positive input, the first integrator's summing node, at 0.2 V common mode
    type: signal
    direction: input
  INN:
    description: negative input
    type: signal
    direction: input
  OUTP:
    description: positive output, follows INP
    type: signal
    direction: output
  OUTN:
    description: negative output
    type: signal
    direction: output
  VCMFB:
    description: the folding sinks' gate, driven by the common-mode feedback
    type: signal
    direction: input
  IBIAS:
    description: 2 uA bias current into the cell
    type: signal
    direction: input
  VDD:
    description: supply, 1.8 V nominal
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: a locked corner of signoff/dsm2-sky130.limits.toml (process, supply, temperature, res, cap)
    enumerate: [tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs]

parameters:
  ota_loop:
    display: Loop gain
    description: >-
      xschem/tb_ota_loop.sch: T by Tian's method in the first integrator's integrating phase, capcc_int1 closing
      the loop and ota_load_ff on each output; the gain is T over the feedback factor at 10 Hz
    spec:
      dc_gain_db:
        display: Gain at 10 Hz
        unit: dB
        minimum:
          value: any
        maximum:
          value: any
      gain_06_db:
        display: Gain at +-0.6 VREF
        unit: dB
        minimum:
          value: 37.5
      pm_deg:
        display: Phase margin
        unit: deg
        minimum:
          value: 60
      ota_input_ff:
        display: OTA input on each summing node at the unity-gain frequency (fF)
        maximum:
          value: 60
      vod_high_v:
        display: Output held at +0.6 VREF
        unit: V
        minimum:
          value: any
        maximum:
          value: any
      vod_low_v:
        display: Output held at -0.6 VREF
        unit: V
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ota_loop.sch
        format: ascii
        suffix: .data
        variables: [dc_gain_db, gain_06_db, pm_deg, ota_input_ff, vod_high_v, vod_low_v]
    plot:
      gain_06_against_corner:
        type: xyplot
        title: Gain at +-0.6 VREF, the worse sign, and its bound
        xaxis: corner
        yaxis: gain_06_db
        grid: true
        limits: true
      phase_margin_against_corner:
        title: Phase margin and its bound
        type: xyplot
        xaxis: corner
        yaxis: pm_deg
        grid: true
        limits: true

  ota_loop_curve:
    display: Loop gain against frequency
    description: the same bench at tt alone, its wide sweep of T written out
    conditions:
      corner:
        enumerate: [tt]
    variables:
      f_hz:
        display: Frequency
        unit: Hz
      t_db:
        display: Loop gain
        unit: dB
      t_phase_deg:
        display: Loop phase
        unit: deg
    tool:
      ngspice:
        template: ota_loop_curve.sch
        format: ascii
        suffix: .data
        variables: [f_hz, t_db, t_phase_deg]
    plot:
      loop_gain_tt:
        title: Loop gain T at tt
        type: semilogx
        xaxis: f_hz
        yaxis: t_db
        grid: true
      loop_phase_tt:
        title: Phase of T at tt
        type: semilogx
        xaxis: f_hz
        yaxis: t_phase_deg
        grid: true

  ota_settle:
    display: Settling
    description: >-
      xschem/tb_ota_settle.sch: the first integrator with its own switches, cmfb_sc and capcc_int1, five steps
    spec:
      settle_err_pct:
        display: Error of the largest step (%)
        maximum:
          value: 2.4
      step_nonlin_pct:
        display: Step-dependent error (%)
        maximum:
          value: 0.15
      top_min_v:
        display: Least top-plate voltage
        unit: V
        minimum:
          value: -0.25
    tool:
      ngspice:
        template: ota_settle.sch
        format: ascii
        suffix: .data
        variables: [settle_err_pct, step_nonlin_pct, top_min_v]
    plot:
      step_nonlin_against_corner:
        type: xyplot
        title: Step-dependent error and its bound
        xaxis: corner
        yaxis: step_nonlin_pct
        grid: true
        limits: true
      top_plate_against_corner:
        title: Least top-plate voltage and its bound
        type: xyplot
        xaxis: corner
        yaxis: top_min_v
        grid: true
        limits: true

  ota_noise:
    display: Noise
    description: >-
      xschem/tb_ota_noise.sch: input-referred noise in the first integrator's integrating phase against the
      first array's kT/C in band
    spec:
      noise_ratio:
        display: In-band noise over kT/C
        maximum:
          value: 1.0
      vn_white_nv:
        display: White noise density (nV/sqrt(Hz))
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ota_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_ratio, vn_white_nv]
    plot:
      noise_against_corner:
        title: In-band noise over kT/C and its bound
        type: xyplot
        xaxis: corner
        yaxis: noise_ratio
        grid: true
        limits: true

  ota_op:
    display: Supply current
    description: >-
      xschem/tb_ota_op.sch: the DC operating point, inputs at 0.2 V, outputs held at vdd/2 by a behavioural loop
    spec:
      idd_ua:
        display: Current from VDD with IBIAS (uA)
        maximum:
          value: 60
    tool:
      ngspice:
        template: ota_op.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]
    plot:
      current_against_corner:
        title: Current from VDD and its bound
        type: xyplot
        xaxis: corner
        yaxis: idd_ua
        grid: true
        limits: true
