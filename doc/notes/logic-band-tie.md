# Step from N = 12 to 13 changed band at tt

## Cause

The band table is counted at the ratio of the search, so at N = 8 one count is eight ring cycles. At tt, bands 9 and 10 then lay exactly as far from 3.0 GHz (24 ring cycles each way), and the scan kept the first, lower band. Band 9 is centred below 3.0 GHz, so 3.25 GHz fell outside its keep limit and the step from 12 to 13 took the untimed band-change path (ratio_steps case, logic bench, signoff/naiad_step.toml).

## Fix

A band centred below the target is charged a drift reserve (RESERVE register, 3 counts at reset) in the band choice. The ring slows as it heats, so a band centred above the target also leaves more room for drift. Band 10 is now chosen for N = 12 at tt, and the step to 13 keeps it, with lock cleared and the fast gear held for 64 cycles.
