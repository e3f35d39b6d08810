# Keep test admitted lock points outside the pump's range

## Cause

The keep test compared the distance between the held band's count and the target with 6/64 of the target and took the count as exact. A count of 64 reference cycles is off by up to one divided edge, which is table_ratio ring cycles, so the test kept steps of up to about 10.9 %. On the band tables in tests/cases it kept steps whose lock points lay at 0.051 V (ss, 14 to 13), 0.578 V (ss, 8 to 9) and 0.594 V (tt, 9 to 10), where no pump, static phase error or margin run has been made (design review, R32).

## Fix

The keep test adds one count (table_ratio ring cycles) to the distance and compares four times the sum with KEEP times N, so KEEP is in 1/256 of the target. Its reset value is 22 (8.6 %). The bound was chosen over the three band tables with the keep and band rules of the logic, with the table counted at every N from 8 to 15, the count rounded down and up, vmid at 0.345, 0.35 and 0.355 V and the drift reserve at 0 and 3. At 22 every kept step locks between 0.189 and 0.548 V of its band's curve. At 23 a band chosen at ss without the reserve, from a table counted at N = 8, keeps a step to 10 that locks at 0.112 V. A bound that holds for every band of every table, whether or not the band choice can take it, is 21, and the bound that holds for any count within one edge of the true value, from the narrowest band span alone, is 19 above and 18 below the centre.

In the keep_window cases of the logic bench (DirectSource counted from each table's curve at vmid, a table at every N, signoff/naiad_step.toml) the kept steps lock between 0.209 and 0.519 V, and 13 of the 42 steps of one from the band chosen at start-up are kept: 3 of 14 at tt, 4 at ss and 6 at ff. Every other step of one is a band change behind the output gate.

The step from 12 to 13 at tt is no longer kept in band 9 (table counted at 12, count 64): its lock point is 0.529 V, but with one count charged the distance needs a bound of 23.4. The relock timeout case therefore steps from 11 to 12 in band 8, which the test keeps with its lock point at 0.482 V of the cold curve.

## Band tables with junction areas

On the band tables written again for the ring with junction areas (tests/cases, commit 56b578f), band 12 at tt stands 0.09 % above 3.75 GHz at vmid and counts 120 or 121 at N = 8 with the phase of the window. At 121 the step from 15 to 14 is 72 ring cycles from 896, 80 with the count charged, which needs a bound of 22.9. At 22 the ratio_steps case of the logic bench saw a band change on that step.

The bound was chosen again by the same criterion (tables counted at every N from 8 to 15, rounded down and up, vmid at 0.345, 0.35 and 0.355 V, drift reserve at 0 and 3, tests/test_logic.py). The KEEP reset value is now 24 (9.4 %). Every kept step then locks between 0.176 and 0.534 V. At 25 band 5 at ss, counted at N = 8 with vmid 5 mV high and rounded up to 66, keeps the step from 8 to 9 with its lock point at 0.612 V, and band 2 at tt keeps the same step at 0.563 V. At vmid alone the bound would be 25, and 24 holds for every band within half a span, whether or not the band choice can take it.

In the keep_window cases (logic bench, signoff/naiad_step.toml, commit d873851, 123 CPU-s for the whole bench) the kept steps lock between 0.181 and 0.534 V, and 17 of the 42 steps of one from the band chosen at start-up are kept: 5 at tt, 6 at ss and 6 at ff. The step from 12 to 13 at tt is kept again, in band 9 counted at 12.
