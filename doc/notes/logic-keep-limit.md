# Keep limit too tight for a step of one in N

## Cause

With the ring at 14 times its first-cut current, the tt band table places band 9 at 2.99 GHz and band 10 at 3.19 GHz at vmid. For N = 12 the band search takes band 9, which is 0.25 % below the target and so wins even with the drift reserve charged. The step to N = 13 then lies 8.1 % above the band's centre, past the 4 counts (6.25 %) of the KEEP reset value, so the logic counted a new band table and the 12 to 13 step of the ratio_steps case left its band (logic bench, tt table). With the first-cut table the band chosen for N = 12 sat 3 % above 3.0 GHz and the step fell inside the limit only by that placement.

## Fix

The KEEP reset value is 6 counts (9.4 %). A step of one from N = 12 is 8.3 %, and every band reaches at least 9 % above its centre between vmid and 0.55 V at ss (vco bench, band table at ss), so such a step keeps its band wherever the search placed it. A step down of the same size can take vctrl under 0.15 V, inside the band's curve but outside the range over which the pump is matched.

The keep test now charges one count of the table and KEEP is in 1/256 of the target (doc/notes, keep test admitted lock points outside the pump's range).
