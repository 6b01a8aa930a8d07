# Primitives report: capacitor array and guard ring (SKY130)

What was built, what was run, and what the figures are. Every figure names the run that made it.

## Cells

| cell | what it is | drawn by |
|---|---|---|
| `capcc_int1` | the first integrator's differential MIM array: groups CSP 2, CIP 9, CSN 2, CIN 9 units of 5 x 5 um (counts are placeholders until the coefficient study fixes them), 4 x 6 inner grid with 2 spare units, one complete ring of 24 dummy units, inside a p-tap guard ring; dummy plates tied to VSS | `lsl::capcc`, `lsl::guardring` |
| `guardring_nfet` | one `sky130_fd_pr__nfet_01v8` (W 2 um, L 0.5 um) from Magic's generator inside a p-tap ring that is its body contact | `lsl::device`, `lsl::guardring` |

Schematics are hand-written in `design/sky130/*.spice`; sizes in `design/sky130/sizes.tcl`.

### How `lsl::capcc` keeps the groups matched

- Placement: the inner grid is split into mirror pairs about its centre. Odd groups share the innermost
  cells (a centre cell where the grid has one), spare cells go to the outermost pairs, and the remaining
  pairs are dealt, innermost first, to the group furthest behind its share. `lsl::capcc_check` refuses a
  placement whose group centroid lies more than half a pitch from the centre (tests in
  `tests/test_capcc_placement.py`).
- Routing: every unit, dummy or not, has the same two stubs, top plate up across its row's top channel and
  bottom plate down across its bottom channel; only the via onto its group's track moves. Top-plate
  tracks sit one metal below the top stub, bottom-plate tracks one metal below the bottom stub, so a stub
  crosses the other groups' tracks without touching them. A dummy-net track runs at both edges of every
  channel, shielding each group's top tracks from bottom-plate metal of its own and the next row.
- Top plates (the summing-node side) are only ever wired to their own track and spine; bottom plates, which
  are switched, stay on the lower metals.

The first drawing had no shield tracks: the highest top-plate track of one row faced the lowest
bottom-plate track of the row above. The capratio bench then read a CI/CS error of 0.55 % and a P/N
mismatch of 0.46 % at tt (run `signoff sim signoff/primitives-sky130.toml capratio --corner tt`, before the
shield tracks). With the shields the same bench reads 0.083 % and 0.074 %.

## Rows of the project's own and why these bounds

From `signoff run signoff/primitives-sky130.toml` (corners tt, ss_hot, ff_cold; extracted with Magic, "c"):

| row | figure | bound | worst measured | where |
|---|---|---|---|---|
| capcc_ratio_err | CI/CS ratio error against the unit-count ratio 9/2, the worse side | <= 0.5 % | 0.096 % | ff_cold |
| capcc_pn_mismatch | P against N, sampling and integrating groups, the worse | <= 0.1 % | 0.086 % | ff_cold |

- Ratio error, 0.5 %. The plan keeps every realised coefficient within 2 % of the scaled set (section 3,
  capacitor ratios). Integer unit counts spend most of that budget; 0.5 % is left for what extraction adds.
  In band the NTF of this loop is about (1 - z^-1)^2 / (k a1 c1), with k the quantiser's gain, so a
  0.5 % error of a1 or c1 moves it by 20 log10(1.005) = 0.04 dB, inside the 0.1 dB in-band tolerance of
  the same section.
- P/N mismatch, 0.1 %. A P/N mismatch e turns a common-mode step on the sampled input or reference into a
  differential error of e times that step. For a 50 mV common-mode disturbance, 0.1 % gives 50 uV, about
  -91 dBFS against a 1.8 V peak differential full scale: 20 dB under the -70 dBFS in-band noise and
  distortion that the sndr_peak row (70 dB) allows.
- The measured worst, 0.086 %, is close to its bound. The remaining P/N and ratio error is wiring: the
  extracted top-to-bottom wiring capacitance per unit is 2.71 fF for CSP and CSN, 2.72 fF for CIN and
  2.76 fF for CIP (from `build/extracted/capcc_int1.spice`, `signoff extract`), because each group's via
  sits on a different track.
- Mismatch (random) of the MIM units was not simulated: the rows are systematic, from extraction.

## Extracted capacitance against a hand calculation

Hand: a 5 x 5 um unit with the kit's density in Magic's generator (area 2.00 fF/um^2, perimeter
0.19 fF/um): 2.00 x 25 + 0.19 x 20 = 53.8 fF.

Simulation (capratio bench on the extracted array, tt): 55.76 fF per CSP unit, of which 2.71 fF is the
extracted wiring between the unit's top-plate stub and its own bottom plate (the pex netlist's CSP_BOT to
CSP_TOP capacitor, 5.43 fF for two units); the device model alone gives 53.05 fF. Hand and model differ by
1.4 %, and the wiring adds 5 %: tight enough that a factor of 2 in the density, a lost group or a top and
bottom plate swapped (which would put the bottom plate's substrate capacitance in the figure) would show.

## Structure check

`make check-structure KIT=sky130` (checks/structure.py) on the built GDS:

| cell | arrays | dummies on the ring | guard rings | largest contact gap |
|---|---|---|---|---|
| capcc_int1 | 1 (6 x 8 with the ring) | 24 of 24 (26 dummies in all) | 1 p-tap | 0.215 um (limit 1.0) |
| guardring_nfet | 0 | — | 1 p-tap | 0.335 um |

Planted faults (`tests/faults/`), both caught by `make check-structure KIT=sky130` in `signoff run`:
`capcc_dummy_row_deleted` (the top dummy row not drawn) and `guardring_deleted` (the ring not drawn).

## Not done here

- No bench measures `guardring_nfet`; it is signed off for DRC, LVS and extraction only.
- The capratio bench is a plain ngspice deck; its xschem schematic is pending (`bench:xschem`).
- SG13G2 is the next issue.
