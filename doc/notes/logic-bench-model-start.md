# Logic bench slowed by its model's start

## Cause

Every test of a cocotb run shares one simulation clock, but the model loop of each test started at time zero with the ring powered down. Its first step then walked through the whole run so far in 250 ps pieces, one reference edge at a time. A start-up at N = 15 took 2.98, 3.49, 3.67 and 3.72 CPU-seconds when run four times in a row, and the three runt cases, late in their group, took 11.9 s each against 4.5 s alone.

## Fix

The model loop starts at the present simulation time. The four start-ups then took 2.92 to 2.99 s each.
