# Detector bench aborts at a clock edge

## Cause

The kit inverters that drive ref and fb have nodes of a few attofarads behind resistors of an ohm or less. Their charge is more than three orders of magnitude under the default chgtol of 1e-14 C, so the truncation error on them is never checked and the step grows until Newton fails at the next edge ("Timestep too small" at the drain of the ref driver). With a 2 or 3 ps maximum step the run aborted at ff, and at tt once the output inverters were enlarged.

## Fix

The bench sets chgtol to 1e-18 C, which brings those nodes under step control. Runs with a 3 ps maximum step then finish at every corner in about 15 s, and their pulse widths agree with those of a 1 ps maximum step within 0.1 ps.

Shown by the pfd bench at ff and tt.
