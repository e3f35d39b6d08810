# Ring range with junction areas

## Cause

Junction areas on every device (design review R46) load each ring node with the drain junctions of its inverter, a fixed capacitance that weighs more in band 15 than in band 0. The table below gives the vco bench before any change to the ring (signoff/naiad_step.toml, schematic, commit 2523488). The top band at ss reached 3.964 GHz against the 4.31 GHz of plan Section 5, and the local Kvco/f of the relock band at ss fell to 0.323 /V (model bench, ss, same commit).

| Corner | Band 0 at 0.15 V (GHz) | Band 15 at 0.55 V (GHz) | Least overlap (%) | Least span (%) | cpu_s |
|---|---|---|---|---|---|
| tt | 1.723 | 5.039 | 51.8 | 16.9 | 118 |
| ss | 1.543 | 3.964 | 53.2 | 14.5 | 143 |
| ff | 1.834 | 6.429 | 48.4 | 20.0 | 117 |

A common current scale cannot fix both ends (R54). A first fix widened the V-to-I's tuning pair and raised the ring's current by its mirror ratio (commit 9cb6876), which gave 4.380 GHz at the top at ss and 1.957 GHz at the bottom at ff. The model bench at ff then stopped with "no band within half a span of N = 8". The steeper tuning curve had lifted band 0 at vmid to 2.256 GHz at ff, which counts 72 at N = 8, while the band search admits at most 71 (SPAN_HALF, 7 counts). The bottom of the range is therefore bounded at vmid as well as at 0.15 V, and only a lower band 0 relieves both.

## Fix

The table below lists the changes. The band capacitors became super-low-threshold devices, whose channel inverts over more of the swing. Band 0 fell by 8 to 9 % at every corner while band 15 stayed within 0.01 %, since the off-state overlap does not depend on the threshold. The falling branch of the tuning pair lowers the bottom band at ff and lifts Kvco/f at the low end of the window, and the rising branch is sized with it so that the largest Kvco/f at ff stays under 0.75 /V. The mirror ratio then sets the top band at ss.

| Cell | Device | Before | Now |
|---|---|---|---|
| naiad_ring_stage | Ncap0 to Ncap3 | nmos_lvt | nmos_slvt, same fins and length |
| naiad_vi | Ntunp | 28 fins | 37 fins |
| naiad_vi | Ntunn | 28 fins | 35 fins |
| naiad_ring | Ndiop | 672 fins (1/4 of itune to a stage) | 588 fins (2/7 of itune) |

Other ways to widen the bank were run on copies of the vco bench's decks at ss and ff, each with the tuning pair as drawn before. They are given in the table below against the ring before the change (3.964 and 1.834 GHz). Each was set aside for the cost in the last column.

| Change | Band 15 at ss, 0.55 V (GHz) | Band 0 at ff, 0.15 V (GHz) | Cost |
|---|---|---|---|
| Inverter devices at 3/4 of their fins | 4.354 | 1.880 | Kvco/f 9 % lower at every corner |
| Band capacitors at 1.25 times their fins | 3.560 | 1.520 | band 15 falls with band 0, so 1.2 times the current to recover it |
| Band capacitors at 63 nm | 3.964 | 1.396 | leaves the ring's twice-minimum length |

## Result

The table below gives the vco bench at commit f6f8a78. Every row holds at every corner, with 1.6 % of margin at the top at ss and 11 % at the bottom at ff.

| Corner | Band 0 at 0.15 V (GHz) | Band 15 at 0.55 V (GHz) | Least overlap (%) | Least span (%) | cpu_s |
|---|---|---|---|---|---|
| tt | 1.683 | 5.621 | 52.9 | 20.2 | 125 |
| ss | 1.516 | 4.380 | 53.0 | 16.9 | 143 |
| ff | 1.776 | 7.230 | 51.4 | 24.4 | 115 |

The table below gives the model bench on the new ring (commit 9eef446, model with parameters from the schematic). Kvco/f at ss rose above the plan's 0.35 /V, and the narrow gear's least bandwidth above its 2.0 MHz. The jitter estimate at ss is from .noise and the impulse sensitivity function, with the reference taken as noiseless. Its ring term rose by 0.2 ps because N = 15 at ss now locks low in band 15, where the narrow gear is slower.

| Figure | tt | ss | ff | ss before |
|---|---|---|---|---|
| Kvco/f of the relock band, 0.15 to 0.55 V (/V) | 0.462 to 0.557 | 0.408 to 0.493 | 0.509 to 0.673 | 0.323 to 0.437 |
| Kvco/f at the lock points (/V) | 0.515 to 0.588 | 0.398 to 0.482 | 0.659 to 0.686 | 0.310 to 0.447 |
| Fast gear, worst margin (deg) | 64.4 | 65.7 | 63.3 | 66.4 |
| Fast gear, bandwidth (MHz) | 10.9 to 13.0 | 8.0 to 10.0 | 15.1 to 16.1 | 6.1 to 9.5 |
| Narrow gear, worst margin (deg) | 64.4 | 65.7 | 63.1 | 63.4 |
| Narrow gear, least bandwidth at code 1 (MHz) | 2.93 | 2.14 | 4.09 | 1.68 |
| Relock 12 to 13 (us), band | 0.638, 10 | 0.818, 12 | 0.470, 8 | 0.846, 13 |
| step_peak, gated step peak (GHz) | 3.131, 3.931 | 3.352, 3.863 | 2.955, none gated | 3.354, 3.861 |
| Jitter estimate (ps), ring, V-to-I and bias | | 3.22, 2.85, 1.20 | | 3.08, 2.65, 1.29 |
| Jitter lock point, narrow-gear bandwidth | | band 15 at 0.221 V, 2.29 MHz | | band 15 at 0.414 V, 2.54 MHz |
| cpu_s | 130 | 166 | 130 | 201 |

The ring and V-to-I draw 3.90 mW at tt at the N = 15 lock point (band 12, 0.348 V), against 6 mW in plan Section 6, from a copy of the vco bench's deck with both on their own supply. That copy is not a committed bench. Band 7's frequency at fixed vctrl moves by -8.0 to -11.8 % from -40 to 100 C at each corner's supply, against -8.6 to -11.4 % before, also from such copies, so the drift of plan Section 5 moved by at most 0.6 of a point.

The band tables in tests/cases were written again by `make band-table` on this ring (636 / 644 / 660 CPU-s at tt / ss / ff). On them band 11 at ss and 0 V stood 0.5 % under the run-length bound of SLOWEST_HZ and BAND_RATIO, so BAND_RATIO is now 2.55, which leaves at least 3.7 % at every band and corner. The lock points of N = 9 and 15 at ss sit at 0.210 and 0.221 V, close to the window's lower edge once a drift reserve is charged (R55).

The logic bench on the new tables (signoff/naiad_step.toml, commit 9eef446) failed 5 of its checks. In the ratio_steps case band 12 at tt stands 0.09 % above 3.75 GHz at vmid, so its count at N = 8 reads 120 or 121 with the phase of the window, and at 121 the step from 15 to 14 passed the keep limit of 22. The keep limit's criterion, run again on the new tables, allows 24, which is now KEEP's reset value (doc/notes, keep test admitted lock points outside the pump's range). Two random sequences (seeds 204 and 205) each counted one ratio load after the next divided edge, a fault of the bench's source at the faster top bands (doc/notes, ratio loads placed after the next divided edge). The logic bench passes at 4c34c1e.
