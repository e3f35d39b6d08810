# Reference watchdog tripped by a running reference

## Cause

The first reference watchdog sampled a single toggle flop on ref_clk with div_clk. The toggle repeats every two reference periods, so a div_clk near 125 MHz, half the reference, sees it still for long runs, and at exactly 125 MHz forever. Band 0 at vmid at N = 15 runs at 127 MHz at tt. In a start-up at N = 15 (model loop, tt band table) the watchdog raised lol at cycle 113 with the reference running, and lock was still low 3,000 cycles after reset. Sampled in Python at 127 MHz, the toggle stood still for 31 div_clk cycles at a time, against six that raise the alarm.

## Fix

The toggle became a three-flop Johnson count, which repeats every six reference edges and changes one bit on each. It is seen to move at every div_clk above a fifth of the reference (50 MHz), half the slowest div_clk of the band tables (101 MHz, band 0 at 0 V at ss, N = 15). The same start-up was then locked by cycle 3,000 with lol low throughout (neither run is part of a bench), and the logic bench passes with the watchdog in place (logic bench, signoff/naiad_step.toml).
