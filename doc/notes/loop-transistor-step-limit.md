# Whole PLL at ff stops at its first divided edge

## Cause

With a 5 ps step limit the pilot of the whole PLL at ff stopped at 0.14 ns with a time step too small, just as the first divided edge reached the detector. ngspice named ref_bar, and with the reference's drivers replaced by resistors it named ref_clk at the same instant, so the named node only sits next to the event. chgtol of 1e-16, vntol, abstol, gmin, trtol, rshunt, method gear and a 2 fF load on ref_bar did not move the stop, and at a 4 ps limit the run stopped at 1.42 ns. Holding the detector's latches from a snapshot did not help either. At tt and ss the same decks ran at 5 ps.

## Fix

At ff every run of the whole PLL takes a 3 ps step limit, which ran the failing case through its first 3 ns with 1025 time points, about 1.8 times the count at 5 ps. tt and ss keep 5 ps. To keep a corner inside its time, the pilot ends at 23 ns and needs three divided edges after n_ack. The cause inside the detector is still open. Shown by the loop bench's pilot at ff.
