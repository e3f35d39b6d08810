# Closed loop stops at a falling div_clk edge

## Cause

At tt the closed run stopped at 281.7 ns with a time step too small, at a falling edge of div_clk, the edge on which the divider's kit flip-flops are clocked. The node named in the message was an inner node of the ref_clk driver, as in the earlier preset failures, so that name does not locate the cause. chgtol of 1e-16 had cured the short preset runs, but not this one. At 1e-18 the run would take about 2.5 times as long, over the time a corner may take in CI.

## Fix

The kit cells are gone from the divider's retimer and from the drivers (finding R18). The retimer is built from the project's own flip-flop and gates with wire load on every net, and every code and clock is driven through the project's own inverter. The runs of the whole PLL at tt, ss and ff use the default chgtol with a 5 ps step limit, and the 58 ns transistor runs at tt reached their ends. Shown by the loop bench at tt.
