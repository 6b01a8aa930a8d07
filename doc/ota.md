# OTA datasheet: folded-cascode `ota_fc` and switched-capacitor CMFB `cmfb_sc`, SKY130

This guide tells you what the integrators' amplifier is, why it is sized as it is, which rows sign it off,
and what the extracted cells give at the seven locked corners. Every figure names the run that made it.
The SG13G2 version is the next step; its rows stand in `signoff/pending` until then.

## The circuit

`ota_fc` is a fully differential folded cascode. An nfet input pair (IP, IN) on a tail (T) folds into pfet
sources (SP, SN), whose pfet cascodes (CP, CN) carry the signal to the outputs. Nfet cascodes (KP, KN) over
nfet sinks (QP, QN) close the output stack. The sinks' gates are the VCMFB port, so the common-mode
feedback acts on them alone. A bias network from the IBIAS input makes the pfet gate (VBP) and both cascode
gates (VBPC, VBNC).

| pin | what it is |
|---|---|
| INP, INN | the summing nodes of the integrator, at 1.0 V common mode |
| OUTP, OUTN | outputs; OUTP follows INP |
| VCMFB | the sinks' gate, driven by `cmfb_sc` |
| IBIAS | 2 uA into the cell; its node is the nfet bias voltage that `cmfb_sc` takes as VBIAS |
| VDD, VSS | supply |

Every branch is a multiple of the IBIAS unit of 2 uA, set by one finger of W 4 um and L 2 um.

| device | kind | W / L (um) | fingers | current (uA) | role |
|---|---|---|---|---|---|
| IP, IN | nfet | 2.5 / 0.5 | 8 a side | 4 a side | input pair |
| T | nfet | 4 / 2 | 4 | 8 | tail |
| SP, SN | pfet | 4 / 2 | 4 each | 8 each | folding sources |
| CP, CN | pfet | 4 / 0.5 | 4 each | 4 each | pfet cascodes |
| KP, KN | nfet | 2 / 0.5 | 4 each | 4 each | nfet cascodes |
| QP, QN | nfet | 4 / 2 | 2 each | 4 each | sinks, gates on VCMFB |
| B0 | nfet | 4 / 2 | 1 | 2 | IBIAS diode |
| B1, B2 | nfet | 4 / 2 | 1 each | 2 each | feed the pfet diodes |
| BP0 | pfet | 4 / 2 | 1 | 2 | VBP diode |
| BP2 | pfet | 4 / 2 | 1 | 2 | feeds the VBNC diode |
| B3 | nfet | 0.42 / 2 | 1 | 2 | VBNC diode |
| BP1 | pfet | 0.84 / 1 | 1 | 2 | VBPC diode |

The sizes are in `design/sky130/sizes.tcl`, one row of fingers per size, and the schematic is
`xschem/ota_fc.sch`.

`cmfb_sc` is the classic switched-capacitor common-mode feedback. A sensing unit from each output to VCMFB
holds the sinks' gate at VBIAS plus the output common mode's error. A sampling unit a side takes VCM and
VBIAS in phase 1 and joins the sensing units in phase 2, which refreshes their charge each cycle. All four
are units of the first array (5 x 5 um, 53.8 fF) inside a dummy ring, and the eight switches are
low-threshold transmission gates, one finger of each kind.
