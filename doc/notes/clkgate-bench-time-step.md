# Gate bench's lowest band stalls at its step limit and runs over its CPU budget

## Cause

The clkgate bench runs the ring, V-to-I and bias with the gate for 143 ring periods a band, so that clk_en can rise and fall 20 times with 3.5 periods on and off each time. In the lowest band at 0.15 V that is 77 to 90 ns. At a 2 ps step limit the first cut took 58,788 time points and 374 s for that band alone at tt. Wider limits stopped the start with a time step too small on a node of the pd inputs, which the bench ties low: at 10 ps (tt, 0.27 ns, the bias cell's core_ngate), 5 ps (tt, 0.86 ns, bias_vi), 4 ps (ff, 0.81 ns, the bias cell's pd_b) and 3 ps (ff, 2.96 ns, the same node) under the default chgtol, and at 10 ps with chgtol 1e-16 or 1e-17 or with chgtol 1e-18 and a looser reltol or trtol. With chgtol 1e-18 a 10 ps limit ran at tt and stopped at ff (4.85 ns, the V-to-I's pd_b). This is the same stall that the divider bench met on xvi.pd_b at a 7 ps limit, and the node it names does not locate the cause.

## Fix

The lowest band runs at a 4 ps limit with chgtol 1e-18, and the top band at 2.5 ps with the default options, and both ran through at tt, ss and ff. The period run that spaces the enable's edges is the same deck at the same setting, since the trapezoidal ring's frequency moves with the step. The enable's phases then step by 5.1 to 5.3 % of a period at every corner.

The bench still takes 350 to 402 CPU seconds a corner against the 2 CPU-minutes of the plan's Section 10. The table below gives the analysis time of each run (clkgate bench, signoff/naiad_step.toml).

| Run | tt (s) | ss (s) | ff (s) | Time points, tt / ss / ff |
|---|---|---|---|---|
| lowest band, enable stepped | 248 | 269 | 264 | 35,199 / 33,453 / 36,488 |
| top band, enable stepped | 78 | 107 | 65 | 10,459 / 13,196 / 8,273 |
| two period runs | 22 | 23 | 28 | |

chgtol 1e-18 holds the lowest band at 230 to 255 time points a ring period, where its 4 ps limit alone would give 130 to 160, and each point costs 7 to 8 ms. The schedule cannot be shortened much, because the enable takes up to two and a half periods to reach the gate and the gate must be seen to close for a period in every window. The stall on the pd nodes must be traced before the lowest band can run at a wider limit or the default chgtol.
