# Keep test admitted lock points outside the pump's range

## Cause

The keep test compared the distance between the held band's count and the target with 6/64 of the target and took the count as exact. A count of 64 reference cycles is off by up to one divided edge, which is table_ratio ring cycles, so the test kept steps of up to about 10.9 %. On the band tables in tests/cases it kept steps whose lock points lay at 0.051 V (ss, 14 to 13), 0.578 V (ss, 8 to 9) and 0.594 V (tt, 9 to 10), where no pump, static phase error or margin run has been made (design review, R32).

## Fix

The keep test adds one count (table_ratio ring cycles) to the distance and compares four times the sum with KEEP times N, so KEEP is in 1/256 of the target. Its reset value is 22 (8.6 %). The bound was chosen over the three band tables with the keep and band rules of the logic, with the table counted at every N from 8 to 15, the count rounded down and up, vmid at 0.345, 0.35 and 0.355 V and the drift reserve at 0 and 3. At 22 every kept step locks between 0.189 and 0.548 V of its band's curve. At 23 a band chosen at ss without the reserve, from a table counted at N = 8, keeps a step to 10 that locks at 0.112 V. A bound that holds for every band of every table, whether or not the band choice can take it, is 21, and the bound that holds for any count within one edge of the true value, from the narrowest band span alone, is 19 above and 18 below the centre.

In the keep_window cases of the logic bench (DirectSource counted from each table's curve at vmid, a table at every N, signoff/naiad_step.toml) the kept steps lock between 0.209 and 0.519 V, and 13 of the 42 steps of one from the band chosen at start-up are kept: 3 of 14 at tt, 4 at ss and 6 at ff. Every other step of one is a band change behind the output gate.

The step from 12 to 13 at tt is no longer kept in band 9 (table counted at 12, count 64): its lock point is 0.529 V, but with one count charged the distance needs a bound of 23.4. The relock timeout case therefore steps from 11 to 12 in band 8, which the test keeps with its lock point at 0.482 V of the cold curve.
