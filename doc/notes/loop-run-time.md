# Closed loop too slow on one core

## Cause

The transistor loop has about 620 BSIM-CMG devices, a quarter of them in the kit flip-flops of the divider's retimer, and loading the devices takes over 80 % of the run time (about 4.7 ms for each Newton iteration at tt). At a 5 ps step limit the first estimate was about 90 minutes for the 700 ns run.

## Fix

KLU and looser absolute tolerances (vntol 10 uV, abstol 0.1 nA) cut the time of a 5 ns window by a third and moved the divider's edges by under 0.1 ps. The step limit stays at 5 ps, 50 steps a cycle at 3.75 GHz. The remaining run time is given with the loop's figures in the datasheet. Shown by the loop bench at tt, 5 ns windows.
