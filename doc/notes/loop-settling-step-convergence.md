# Settling run not converged in its time step

## Cause

The settling run of the loop bench runs at a 5 ps step limit (3 ps at ff), and at 5 ps the limit sets every step, so ngspice's truncation-error control never binds. Run again at a 2 ps limit with trtol 1 (the settling deck of the loop bench at tt, run outside sign-off, 352,110 time points and 1684 s of analysis), the same deck gave the figures below.

| Figure | 2 ps, trtol 1 | 5 ps, trtol 7 (the bench) |
|---|---|---|
| locked cycles, of 175 | 169 | 169 |
| static phase error, ps | 5.355 | 1.887 |
| decay constant, ns | 11.33 | 11.82 |
| first phase error, ps | -250.37 | -250.23 |

The two records agree within 1 ps through the pull-in. In the narrow gear, where a cycle's pump charge is small, the 5 ps record drifts away, by up to 9.1 ps at cycle 116 and by 3.5 ps on average over the last 32 cycles. The likely cause is the charge error of the step at the detector's and pump's edges, which the spur bench met in its runs in lock (doc/notes, spur bench's ripple followed the time step). This was not checked further, and a 1 ps run was not made, so the 2 ps record has not been checked against a smaller step either.

This bears on the design review's R40, the settling run's static phase error about 5 ps under that of the whole 700 ns transistor run (5.68 against 0.93 ps at tt in the datasheet). At ff the loop bench's settling run at 3 ps gave 3.73 ps, against 1.20 ps at 4 ps in an earlier CI run and 3.7 ps in the whole transistor run.

## Attempts

A coarser step would have cut the bench's longest run, and the table below gives what was tried on the same deck.

| Change | Result |
|---|---|
| 20 ps or 10 ps limit, trtol 1 | stopped at the first divided edge (2.0005 ns) with a time step too small on ref_bar |
| 5 ps limit, trtol 1 | a record identical to the bench's, point for point |
| 20 ps limit, chgtol 1e-16 and trtol 1 (the spur bench's setting) | stopped at the second divided edge (6.038 ns) on ref_bar |
| 20 ps limit, chgtol 1e-16 alone | stopped at 2.0005 ns on ref_bar |
| 10 ps limit, chgtol 1e-16 and trtol 1 | ran to 700 ns with 100,819 time points and 14,334 rejected, 308,479 iterations against the bench's 316,707, so no saving; static phase error 6.96 ps, within 1.8 ps of the 2 ps run in every cycle (0.99 ps root mean square, against 4.46 ps for the bench's record) |

## Fix

In a later clean-clone CI run on a loaded machine, the settling run at ff had reached 249 ns of its 700 ns at 3 ps after 12 minutes, which put the loop bench past its 30 minutes, and that run was stopped. So the step had to be looked at again. With chgtol 1e-16 and trtol 1, the settling deck of that run at ff ran through 700 ns at a 10 ps limit in 542 s (105,345 time points, 16,612 rejected) and at 5 ps in 757 s, and the two agreed within 0.08 ps in every cycle (170 locked cycles and 7.40 ps of static phase error in both). The default options had stopped at 4 ps (110.25 ns, as in the loop bench's own trial) and took about 1,100 s at 3 ps.

The settling run now takes a 10 ps limit with chgtol 1e-16 and trtol 1 at every corner, and after a stall the earlier setting (5 ps, or 3 ps at ff, with the default options). The bench prints settling_step_ps and settling_attempt. The static phase error now reads higher than before, nearer the 2 ps run at tt and the whole transistor run, and the row holds. The tt and ss decks of the same CI run at the new setting were run once outside sign-off before it was taken.
