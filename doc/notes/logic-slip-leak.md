# One count of slip never forgotten

## Cause

While locked, the lock detector added every window's difference to a slip count that was cleared only when lock was lost. Two unrelated one-count events, however far apart, therefore raised a loss of lock and, with re-selection on, a 5 us band table with the tile's clock stopped (design review, R42). In the slip_leak case of the logic bench, run on the former RTL, a second extra divided edge 100 windows after the first raised lol 251 cycles later (logic bench, signoff/naiad_step.toml).

## Fix

The slip count leaks one count toward zero after 64 windows in a row without a difference. A window with a difference restarts that run, so a slip of one every window, or one in any 64 windows (61 ppm of frequency), still adds up to two and trips.

In the slip_leak case (direct div_clk in phase, N = 12, re-selection off) a steady slip of one a window raised lol after 511 cycles, two extra divided edges ten windows apart raised it 252 cycles after the second, and two extra edges 100 windows apart left lock high and lol low through two windows after the second (logic bench, signoff/naiad_step.toml).
