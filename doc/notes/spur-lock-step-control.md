# Spur bench's ripple followed the time step

## Cause

The spur bench's runs in lock used the loop decks' 5 ps step limit at the default trtol of 7, and the limit set nearly every step (10,615 points in a 12-cycle run). A run took 89 to 94 s of analysis, and the bench took 796 s of CPU at tt (spur bench, tt, signoff/naiad_step.toml), against the 4 CPU-minutes a corner of the verification plan. Five 12-cycle search runs and a final run of 36 cycles carried about 700 s of it.

The figures had not converged in the step. The table below gives the drift of the filter's series node and the ripple at 250 MHz over the last 8 cycles of a 12-cycle run with the divided edge 10 ps early at the sources (the spur bench's own deck, tt, run outside signoff). The drift is fitted from the third cycle on.

| Step limit | trtol | Time points | Iterations | Drift, uV a cycle | Ripple, uV |
|---|---|---|---|---|---|
| 5 ps | 7 | 10,615 | 24,696 | -1.630 | 28.13 |
| 2 ps | 7 | 25,346 | 57,291 | -0.843 | 13.54 |
| 20 ps | 7 | 3,517 | 10,701 | -2.041 | 35.95 |
| 50 ps | 1 | 3,383 | 13,516 | -0.695 | 10.84 |
| 20 ps | 1 | 4,765 | 16,139 | -0.661 | 10.22 |
| 20 ps | 0.3 | 6,013 | 21,382 | -0.600 | 9.11 |
| 2 ps | 1 | 26,180 | 58,672 | -0.615 | 9.37 |

The truncation error at the detector's and pump's edges sets the answer, and a limit alone does not reach it. At the landed setting the search balanced the pump's numerical charge error along with its real one, and the balance offset, the ripple and the spur came out wrong (-7.53 ps at the sources, 12.84 uV, -86.31 dBc at tt).

## Fix

The runs in lock take trtol 1 and a 20 ps limit. At the balance found this way at tt (-9.297 ps at the sources), a 6-cycle run gave the figures below (the bench's search0 deck, tt, run again outside signoff at the other settings).

| Step limit | trtol | Iterations | Drift, uV a cycle | Ripple over the last 4 cycles, uV |
|---|---|---|---|---|
| 20 ps | 1 | 8,161 | -0.082 | 2.042 |
| 2 ps | 1 | 30,370 | -0.085 | 2.036 |
| 5 ps | 7 | 12,837 | -2.076 | 37.41 |

The drift of a run is steady from its second cycle (-0.83 to -0.85 uV from cycle to cycle in the 2 ps run at -10 ps), and the ripple over its second to fifth cycles is within 0.1 % of that over its fourth to eleventh. Every run in lock therefore takes 6 cycles, with the drift fitted from the third cycle on, and the last search run, at the balance, gives the ripple over its last 4 cycles, so the separate final run is gone. The secant search now settles after one step past the two probes.

The oscillator gain takes the band search's own point at vmid and one more point 50 mV towards the target, in place of a pair at vmid -/+ 50 mV. The pair then lies closer about the lock voltage (0.350 and 0.400 V about 0.3675 V at tt), and one point is saved.

The table below gives the bench before and after at tt (spur bench, tt, signoff/naiad_step.toml).

| Figure | Before | After |
|---|---|---|
| band | 12 | 12 |
| lock_vctrl_v | 0.3668 | 0.3675 |
| kvco_ghz_per_v | 1.8832 | 1.9495 |
| balance_offset_ps | -7.532 | -9.297 |
| input_offset_ps | -6.055 | -8.257 |
| residual_offset_ps | -0.3487 | 0.0892 |
| search_runs | 5 | 3 |
| ripple_uv | 12.844 | 2.042 |
| ripple_pp_uv | 1438.6 | 1803.4 |
| ref_spur_dbc | -86.31 | -101.98 |
| CPU, s | 796 | 172 |

At the balance found at ss (-9.850 ps), a 6-cycle run at a 2 ps limit and trtol 1 gave 19.64 uV against the bench's 19.63 uV. The table below gives the other corners after the change (spur bench, ss and ff, signoff/naiad_step.toml) beside the landed bench's CI run in the datasheet, Section 6.10.

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| kvco_ghz_per_v | 1.744 | 1.7445 | 2.133 | 2.1458 |
| balance_offset_ps | -6.03 | -9.850 | -8.70 | -8.606 |
| ripple_uv | 23.36 | 19.626 | 12.13 | 2.871 |
| ripple_pp_uv | 1478 | 1913.7 | 2549 | 2528.0 |
| ref_spur_dbc | -81.78 | -83.29 | -85.73 | -98.19 |
| search_runs | | 3 | | 3 |
| CPU, s | 489 | 155 | 444 | 141 |

The CPU figures before the change at ss and ff are those the bench printed in that CI run; at tt the same bench printed 435 s there and took 796 s on this machine.
