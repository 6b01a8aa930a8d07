# SG13G2 sizes of the labscaledloop cells; layout/cells/*.tcl read them, the schematics beside this file match them.
set sizes [dict create]

# First integrator's differential array: sampling (CS) and integrating (CI) groups, P and N sides.
# Unit counts are placeholders until the coefficient study fixes them; unit 5 x 5 um of cap_cmim (about
# 41 fF at 1.5 fF/um^2), near the 40 fF unit the plan's area estimate assumed for this kit.
dict set sizes capcc_int1 {groups {CSP 2 CIP 9 CSN 2 CIN 9} rows 4 cols 6 w 5.0 l 5.0}

# A one-finger nfet inside a p-tap guard ring.
dict set sizes guardring_nfet {w 2.0 l 0.5}
