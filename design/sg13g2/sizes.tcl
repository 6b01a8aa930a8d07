# SG13G2 sizes of the labscaledloop cells; layout/cells/*.tcl read them, the schematics beside this file match them.
set sizes [dict create]

# First integrator's differential array: sampling (CS) and integrating (CI) groups, P and N sides.
# Unit counts are the study's (design/sg13g2/coefficients.toml, [counts] cs1 and ci1; tests/test_sizes.py
# holds them equal); unit 5 x 5 um of cap_cmim (about 41 fF at 1.5 fF/um^2), near the 40 fF unit the plan's
# area estimate assumed for this kit; 6 x 12 inner grid with 2 spare units.
dict set sizes capcc_int1 {groups {CSP 6 CIP 29 CSN 6 CIN 29} rows 6 cols 12 w 5.0 l 5.0}

# A one-finger nfet inside a p-tap guard ring.
dict set sizes guardring_nfet {w 2.0 l 0.5}
