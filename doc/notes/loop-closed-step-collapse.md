# Closed loop stops at a falling div_clk edge

## Cause

At tt the closed run stopped at 281.7 ns with a time step too small, at a falling edge of div_clk, the edge on which the divider's kit flip-flops are clocked. The node named in the message was an inner node of the ref_clk driver, as in the earlier preset failures, so that name does not locate the cause. chgtol of 1e-16 had cured the short preset runs, but not this one. At 1e-18 the run would take about 2.5 times as long, over the time a corner may take in CI.

## Fix

Not made yet. The closed run is no longer repeated at the tighter chgtol, so a collapse fails the bench at once instead of running for hours. The divider's flip-flop clock edge is to be studied in the div bench at the loop's 5 ps step limit (that bench uses 1 ps). Shown by the loop bench at tt.
