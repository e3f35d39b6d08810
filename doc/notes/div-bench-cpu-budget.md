# Divider bench over its CPU budget

## Cause

The divider bench took 776 s of CPU at ss and more at tt and ff, against the 6 CPU-minutes that the divider shares with the spur and preset benches. Two ratio-change chains of about 180 ns and two top-band runs (N = 15, N = 8) carried nearly all of it: 224 s and 243 s for the chains and 186 s and 116 s for the top-band runs at ss, and the settled start, the rate and both snapshots took about 8 s together. Device evaluation takes about 92 % of each run's analysis time, so the cost follows the Newton iterations, about four a time point. The chains ran at their 5 ps step limit almost everywhere (68 points an input period).

The chains cannot be made shorter. A request is sampled at the first retimer edge after it and acknowledged two edges later, and n_ack toggles on a retimer edge. A request sent right after n_ack therefore always waits three whole divided periods, and the ratio bits must change after the acknowledge. The schedule, which waits for the latest possible acknowledge, is within 0.5 ns a change of that.

A looser charge tolerance is not usable either. With chgtol at 1e-15 or 1e-14 and a 20 ps limit, the chain stopped with "timestep too small" on clkb at 30 ps, on the first rising edge of fin. It stopped there also when started from a 4-period snapshot, and at 66 ps with a 100 ps supply ramp. At that point the first 2/3 cell's count output (xdiv.xcell0.pulse) fell 0.23 V within one 4 ps step. A limit of 25 points a ring period (7 ps at tt) in the top-band run stopped it at 1.94 ns with "timestep too small" on xvi.pd_b.

A wider step limit stalls the same way. Over the first four changes of the wide chain at tt, a 20 ps limit took 10,099 points and 46,840 iterations against 15,153 and 56,728 at 5 ps, with the same delay within 0.5 ps and steady phases within 0.6 ps, and the whole bench passed at tt with it. At ss both chains then stopped with "timestep too small" on clkb, the wide chain at 16.3 ns and the near chain at 38.5 ns (divider bench, ss).

## Fix

The chains keep their 5 ps limit and chgtol of 1e-16. The top band is one run that loads N = 15 and then N = 8 through n_req. The second request is timed so that its earliest acknowledge falls after the last counted period at N = 15, which saves an operating point, a snapshot and a load. Each load is checked for 20 divided periods of exactly its ratio of ring periods.

At tt the single top-band run took 137,583 iterations against 148,675 for the two runs before, and gave the same rate within 0.1 MHz (divider bench, tt). At ss it took 130,713 against 135,743, and the whole bench 956 s of CPU for 453,147 iterations against 458,177 (divider bench, ss). The ring and V-to-I cells changed between the two ss runs, which moved the top band from 4.22 GHz to 4.50 GHz. This leaves the bench well above the 5 CPU-minutes a corner that the plan allows. The stalls at a wider limit or looser chgtol must be traced to their node before the chains can be made cheaper.

With the ring scaled by 14 for the jitter row, the bench took 999 to 1117 s of CPU a corner in the CI run (divider bench, tt, ss and ff), and its three runs, the top band and both chains, now go side by side, so that its wall time is that of the longest.
