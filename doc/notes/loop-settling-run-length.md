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


## Stop from the model

The stops by process above were read at band 14 at ss, and a lock point with a slower narrow gear (band 15 at ss, 1.96 MHz against 2.64 MHz) or a corner between the three would be read before it had settled (design review, R47). The stop now follows from the model's own settling run at the corner. The model runs from the settling run's start, gear switch included, to 4 us. The stop is the first time from which the drift between the model's last two 32-cycle means stays within 0.125 ps, a quarter of the row, to the end of that run, plus two windows (256 ns), rounded up to 10 ns. The condition must hold to the end, because the drift passes through zero at the turn of an undershoot and grows again after it (R56). The model's drift reads higher than the transistor run's, so the rule errs long. The bench prints the stop (settling_stop_ns), the model's settling time (model_settle_ns) and settling_stop_capped.

The stop is capped where the bench would pass its 30 minutes on the slowest machine recorded, the CI run of 64fa7cf, in which every deck took 2.6 times its CPU on the review's machine. The bench's settling run may take there its 30 minutes less the rest of the bench's chain, and its cost a nanosecond was scaled from runs of the same decks side by side on one machine. The derivation is beside SETTLING_CAPS in the bench. The table below gives the caps and the model's stops at 663c7e2 (loop bench's preset, edge and pump runs with the model, outside sign-off, signoff/naiad_step.toml). The band is the one nearest the target at vmid, which is band 15 at ss with junction areas.

| Corner | Band | Model settled from, ns | Stop by the rule, ns | Cap, ns | Stop taken, ns |
|---|---|---|---|---|---|
| tt | 13 | 954 | 1,220 | 1,510 | 1,220 |
| ss | 15 | 1,242 | 1,500 | 1,640 | 1,500 |
| ff | 11 | 890 | 1,150 | 980 | 980, capped |

The narrow gear's tail can take a longer step limit than the fast gear's start. The settling run is therefore split at tt and ss. The head runs at the corner's limit to 72.75 reference cycles from the first, in the low half of the reference nine cycles after the gear switch, and writes every node to a state file. The tail restarts from that state with every node held by .ic, the stand-in's phase carried over and the reference and gear sources shifted to its own time, at a longer limit. A stall in the tail runs it again at the head's settings. The settling decks of the loop bench at 663c7e2 were run outside sign-off as one run and split, and the table below gives them.

| Run | Time points | CPU, s | Static phase error, ps | Drift, ps |
|---|---|---|---|---|
| tt, one run at 12 ps to 1,220 ns | 154,221 | 646 | 2.511 | 0.014 |
| tt, head at 12 ps, tail at 20 ps | 37,891 + 87,683 | 165 + 400 | 2.484 | 0.039 |
| ss, one run at 12 ps to 1,500 ns | 180,089 | 756 | 2.120 | 0.010 |
| ss, head at 12 ps, tail at 24 ps | 35,853 + 99,446 | 144 + 492 | 2.115 | 0.001 |
| ss, head at 12 ps, tail at 30 ps | 35,853 + 90,939 | 144 + 475 | 2.112 | 0.005 |
| ff, one run at 9 ps to 1,150 ns | 182,263 | 740 | 2.150 | 0.000 |

The split runs follow the single runs within 0.059 ps (tt) and 0.055 ps (ss, 24 ps) in every cycle, and the settled figure moves by 0.027 and 0.006 ps. A tail at 24 ps at tt stalled 22 ns in, and at ff tails at 24 and 20 ps stalled in the first 6 ns and one at 16 ps at 366 ns, each with a time step too small on a divided falling edge of the stand-in, as the head did at 10 ps at ff (doc/notes, CI run held by the loop bench's chain at ff). The tail therefore takes 20 ps at tt and 24 ps at ss, where it ran through, and ff runs whole at 9 ps. The tail at 30 ps at ss saved only 3 % of CPU against 24 ps and was not taken, and one at 40 ps stalled at once. The split saves 13 % of the settling run's CPU at tt and 16 % at ss.

The settling run's deck now also carries naiad_vi with its pd on vctrl and the ring's mirrors as its load, in place of sources on the V-to-I's and ring's bias inputs, and the divider edge run loads div_clk with naiad_pfd. Its start from zero volts with the detector idle ran at ff (rise 5.69 ps, against 5.74 ps with the two-fin stage and 5.81 ps in the pilot). On the same settling decks the V-to-I and mirrors moved the CPU of a time point by less than the run-to-run spread (60.9 and 68.1 s against 62.5 and 72.2 s for the same 12,392 points in two pairs of runs side by side).
