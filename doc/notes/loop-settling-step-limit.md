# Settling run stops at the first pump pulse

## Cause

The settling run has no ring on transistors, so its step limit was first set to 20 ps to keep its 700 ns short. It stopped with a time step too small at 2.03 ns, where the first divided edge sets the detector and the pump turns on, and at 10 ps it stopped at the first reference edge. The same stop came with an ideal pulse in place of the stand-in divider, so the stand-in is not its cause, and rshunt, chgtol and reltol did not move it.

## Fix

The step limit is 5 ps, as in the transistor runs. The 700 ns run then takes about 10 minutes at tt. Shown by the loop bench's settling run at tt.

At ff the settling run stopped at 7.15 ns, on the stand-in's first falling edge, with the same message at 5 ps. chgtol of 1e-16 and 1e-18, trtol of 1, method gear, xmu of 0.3, a 1 kohm source resistance on the stand-in's output and 100 kohm keepers on the reference's driver nodes did not run it through its first 60 ns, and a 4 ps limit did, with 15,197 time points against about 12,000 at 5 ps. The settling run at ff therefore takes a 4 ps limit, and ran through its 700 ns with 177,125 time points. Shown by the loop bench's settling run at ff.
