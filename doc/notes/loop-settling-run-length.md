# Settling run stopped before it had settled

## Cause

The settling run of the loop bench stopped at 700 ns at every corner, and its static phase error was read over the last 32 cycles there. The return to the narrow gear at cycle 64 (256 ns) lifts the phase error by a few ps, and the narrow gear then brings it down to its settled offset with a time constant of about 110 ns at tt and 170 ns at ss. At 700 ns that tail had not ended at tt and ss. In the settling runs of the clean-clone CI run at 3be60ee, the mean phase error moved as follows from one 50 ns window to the next over the last 200 ns.

| Corner | 548 to 598 ns, ps | 598 to 648 ns, ps | 648 to 698 ns, ps | Last 32 cycles less the 32 before, ps |
|---|---|---|---|---|
| tt | -1.21 | -0.78 | -0.44 | -2.67 |
| ss | -2.01 | -1.49 | -1.16 | -4.52 |
| ff | -0.06 | +0.08 | +0.08 | -0.12 |

The same settling decks were run outside sign-off to 1.2 us at tt, 1.4 us at ss and 900 ns at ff, with nothing else changed. The table below gives the mean of the last 32 cycles and its change from the 32 before at each stop. The row's figure is the magnitude of that mean.

| Stop, ns | tt mean, ps | tt change, ps | ss mean, ps | ss change, ps | ff mean, ps | ff change, ps |
|---|---|---|---|---|---|---|
| 700 | -6.77 | -2.67 | -3.46 | -4.52 | -7.34 | -0.12 |
| 800 | -7.38 | -0.97 | -5.32 | -2.60 | -7.22 | +0.16 |
| 850 | -7.47 | -0.51 | -5.88 | -1.96 | -7.20 | +0.12 |
| 900 | -7.50 | -0.21 | -6.33 | -1.44 | -7.19 | +0.06 |
| 1000 | -7.50 | -0.01 | -6.87 | -0.76 | | |
| 1100 | -7.50 | +0.00 | -7.23 | -0.49 | | |
| 1150 | -7.50 | +0.00 | -7.23 | -0.25 | | |
| 1200 | -7.49 | +0.00 | -7.19 | -0.01 | | |
| 1400 | | | -7.20 | -0.01 | | |

At 700 ns the row therefore read 0.7 ps under the settled error at tt and 3.7 ps under it at ss. The settled transistor offset is -7.2 to -7.5 ps at every corner, while the model settles to 0.2 ps or less, so most of the row's figure comes from the transistor detector, pump and filter.

## Fix

The settling run stops at a time set by corner, 900 ns at tt, 1200 ns at ss and 700 ns at ff. Each stop lies on a 50 ns grid where the change between the last two 32-cycle means is at most half of the 0.5 ps limit. At tt and ss the mean there lies within 0.02 ps of the longest run. At ff the 700 ns mean reads 0.15 ps larger in magnitude than at 900 ns, on the safe side of the 10 ps row, and the stop is kept because the bench is already over its CPU share at ff. The bench prints the stop (settling_stop_ns), the two window means (window_before_ps, window_last_ps) and their change as a magnitude (static_phase_drift_ps), which the project row static_phase_drift holds to 0.5 ps. The model's settling run and the whole transistor run (`make loop-full`) stop where the corner's settling run stops.

An earlier return to the narrow gear was tried on the same decks, after 32 cycles of the fast gear in place of 64. The table below compares the two schedules.

| Stop, ns | tt, 64 cycles, ps | tt, 32 cycles, ps | ss, 64 cycles, ps | ss, 32 cycles, ps |
|---|---|---|---|---|
| 800 | -7.38 / -0.97 | -7.58 / -0.43 | -5.32 / -2.60 | -5.83 / -2.24 |
| 900 | -7.50 / -0.21 | -7.56 / 0.00 | -6.33 / -1.44 | -6.63 / -1.16 |
| 1100 | -7.50 / +0.00 | -7.50 / +0.03 | -7.23 / -0.49 | -7.30 / -0.36 |
| 1200 | -7.49 / +0.00 | -7.49 / +0.00 | -7.19 / -0.01 | -7.22 / +0.05 |

Each entry gives the last 32 cycles' mean and its change from the 32 before. The fast gear still carries about 10 ps of its own tail at cycle 32 (3.3 ps at cycle 64, tt), so the narrow gear starts further out, overshoots the settled error by about 0.1 ps and recovers slowly. The change falls under 0.5 ps up to 50 ns sooner, but the mean is not settled to 0.1 ps any sooner, so the run keeps the 64 cycles that the logic holds the fast gear.

A larger step limit was tried on the whole settling run, with the bench's options (chgtol 1e-16, trtol 1), on the bench's own settling decks at tt and ss. A limit for the locked tail alone would need a second run started from the first one's state, and was not tried. The table below gives the runs, with a tighter run at 8 ps at tt.

| Run | Time points | CPU, s | Static phase error, ps | Drift, ps | Largest gap in a cycle, ps |
|---|---|---|---|---|---|
| tt, 8 ps | 150,349 | 927 | 7.524 | 0.221 | |
| tt, 10 ps (the bench) | 129,600 | 901 | 7.501 | 0.215 | 0.11 from 8 ps |
| tt, 12 ps | 115,526 | 738 | 7.519 | 0.220 | 0.08 from 8 ps |
| ss, 10 ps (the bench) | 165,101 | 1150 | 7.192 | 0.011 | |
| ss, 12 ps | 146,717 | 938 | 7.217 | 0.059 | 0.09 from 10 ps |

A 12 ps limit ran through at tt and ss, moved the figure by under 0.03 ps and saved 11 % of the time points. It was not taken at first, because at ff the settling run already stalls at 10 ps with some fits of the stand-in and runs at 9 ps, and a new limit needs the bench run again at every corner. The CPU of these runs follows the machine's load as much as the time points.

The loop bench was run at each corner with these stops (`signoff sim signoff/naiad_step.toml loop --corner X`, pool of one, beside the whole run at tt and other work on the machine), and every row of the bench was met. The table below gives its figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling stop, ns | 900 | 1200 | 700 |
| locked cycles | 219 | 293 | 170 |
| static phase error, ps | 7.501 | 7.192 | 7.341 |
| static_phase_drift_ps | 0.215 | 0.011 | 0.116 |
| last two window means, ps | -7.286 / -7.501 | -7.180 / -7.192 | -7.225 / -7.341 |
| model's static phase error, ps | 0.085 | 0.165 | 0.161 |
| model_error_pct | 5.018 | 5.209 | 5.539 |
| count / sign errors | 0 / 0 | 0 / 0 | 0 / 0 |
| power, mW | 4.2789 | 3.1015 | 6.2934 |
| settling run, time points | 129,600 | 165,101 | 113,078 |
| settling run, CPU s | 901 | 1150 | 702 |
| bench, CPU s | 1908 | 2254 | 2071 |
| bench, wall s | 1030 | 1348 | 1287 |

The transistor runs, pilot and preset repeated the CI run's figures, and the ff settling run repeated its record point for point. The decay constant is fitted from the overshoot to the end of the run, so it grew at tt (28.7 ns against 11.3 ns) with the longer tail. It is not a row.

The settling run's cost grows with its stop, at about 143 time points a nanosecond at every corner, and the machine's load sets the CPU of each point (5.1 to 7.0 ms in these runs). At the CI run's 6.8 and 6.6 ms a point, the settling run takes about 885 s at tt and 1090 s at ss, and the bench about 28.0 and 31.2 CPU-minutes against 24.7 and 23.7 before. The bench at ff is unchanged at 32.8. The whole of the growth is in the settling run. The settling run alone stays within 20 minutes on one core at every corner. The table below gives the runs made for this note.

| Run | Stop, ns | Time points | CPU, s |
|---|---|---|---|
| CI run at 3be60ee, tt / ss / ff | 700 | 100,937 / 96,393 / 113,078 | 689 / 634 / 763 |
| settling deck of that run, tt | 1200 | 172,617 | 884 |
| the same, fast gear held 32 cycles, tt | 1200 | 173,127 | 897 |
| the same, ss | 1400 | 192,537 | 989 |
| the same, fast gear held 32 cycles, ss | 1300 | 179,383 | 996 |
| the same, ff | 900 | 145,289 | 838 |

The whole transistor run at tt (`make loop-full CORNER=tt`) now stops at 900 ns. At its 3 ps step limit it reached 224 ns in its first 35 CPU-minutes, so it takes about two and a half hours.

## Time-out in the CI run

The first clean-clone CI run with these stops (.ci/run on 0a2cfdd, 8 cores, a whole transistor run beside it) failed. The loop bench at ss passed its 30 minutes and gave no figure, so six rows at ss had none. Its settling run started 3 minutes into the bench and had reached 1,079 ns of its 1,200 ns after 27 minutes, at about 10.8 ms of CPU a time point against 7.0 ms in the runs above on a lighter machine. Device evaluation took 90 % of the run's time (matrix load 1,276 of 1,419 s in the same CI run's settling run at tt), so the time goes with the number of points and the load, not with the matrix.

The settling run now takes 12 ps at tt and ss, with 10 ps as its first fallback, and ff keeps its 9 ps. In the next clean-clone CI run (10148a8) the loop bench at ss took 25.6 minutes of wall time and 2,576 CPU-seconds, its settling run 1,349 s for 146,717 points (9.2 ms a point), on a machine on which every unchanged deck took about 1.5 times its CPU of the CI run the night before. That run also set patience to 1.5 in the configuration, a longer time-out for every bench. No bench came near its own time-out (the loop bench at ss was the longest, at 25.6 of its 30 minutes), so patience was taken out again, since a longer time-out would only hide CPU that the plan's Section 10 shares out. The loop bench keeps 4.4 minutes of margin at ss on such a machine, and about 12 at the speed of the run before.

