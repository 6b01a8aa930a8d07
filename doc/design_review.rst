Second review of the plan
=========================

Cases from the second review of the plan that held for the plan as written. Each was found by reading
the plan and the specification; what was run for it is named, or that nothing could be run yet.

1. Charge error that depends on the input step
----------------------------------------------

The plan's integrator model holds gain, leak, sign, offset, gain against output level and output limits.
A first integrator that slews late at ss_hot loses a charge that grows with the cube of its input step
y = (u - v)/VREF; with a loss of 0.005 y^3 per cycle the in-band part of y^3 is 2u - 2u^3, and at -6 dBFS
that is a third harmonic near -64 dBc. The model's fit leaves this term in its residual, so the hd3 row,
which the loop model decides at every corner, could read better than -75 dBc while the block misses it;
hd3_tran runs at tt only, where the OTA settles.

Rule for the loop model (not built yet): fit each integrator's charge against its input, with a separate
curve for each DAC state v, use it in the loop, and fail the figures when the fit residual exceeds a bound
derived from -75 dBc. No simulation could show the case yet: no integrator or loop bench exists. It stands
in ``signoff/pending`` as ``study:charge-vs-input``.
