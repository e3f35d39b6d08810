# Relock that cannot reach its frequency was never flagged

## Cause

A band table counted cold keeps a step on the table's counts. Once the ring has slowed with heating, the kept band may no longer reach the new frequency even with vctrl at vdd. The lock detector raised a loss of lock only while lock was set, and a ratio step clears lock, so the loop sat at the wrong frequency with lock, lol and cal_fail all low (design review, R30).

## Fix

The lock detector counts whole windows of tracking without lock, and the eighth (2,048 reference cycles) raises a loss of lock: lol is set, clk_en falls, and with re-selection enabled a new band table starts. The count restarts after each loss of lock and whenever tracking stops or lock is set.

In the relock_timeout case of the logic bench (model loop with the tt band table as the cold ring, signoff/naiad_step.toml), the table is counted at N = 11 and takes band 8. The ring is then slowed by 8 % and N steps to 12. Band 8 keeps the step, but the slowed ring tops out at 2.976 GHz against 3.0 GHz. With re-selection off, lol is set 2,052 cycles after the request and lock is never flagged. With re-selection on, the next timeout starts a band table, which takes band 11, and the loop locks at N = 12 with clk_en low from the loss of lock to the new lock.
