# Closed loop stops at a kit inverter from the zero start

## Cause

From the zero start the kit inverters that feed ref_clk and the codes switch hard at once. Their extracted inner nodes hold charge far under the default chgtol, and one run in two stopped with a time step too small at the ref_clk driver's inner drain node, at 27 ps or at 1.7 ns. Method gear and trap damping (xmu 0.45) failed the same way. chgtol of 1e-18 cured it but took 2.5 times the time points.

## Fix

The drivers' own supply ramps up over 100 ps, and the deck sets chgtol to 1e-16, which ran the failing case to its end with 13 % more time points than the default. A run that still collapses is repeated once with chgtol at 1e-18, and the bench says so. Shown by the loop bench at tt (preset runs).

The kit inverters have since been replaced by the project's own inverter, and the runs of the whole PLL start from an operating point rather than from zero, at the default chgtol with no second try.
