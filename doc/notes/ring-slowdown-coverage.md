# Band bank misses 3.75 GHz at ss with an extracted ring

## Cause

An extracted ring runs at 0.45 to 0.8 of its schematic's frequency, and nothing is drawn, so the bank has to hold the range with every band slowed by that factor k. The overlap row is a share of each band's own span, so a common k leaves it unchanged (52.9 / 53.0 / 51.4 % at tt / ss / ff). The ends alone bound k. On the committed band tables (tests/cases, `make band-table` on the ring with junction areas, commit f6f8a78) the table below gives the least k at which the top band still reaches 3.75 GHz at 0.55 V and the greatest k at which the bottom band still reaches 2.0 GHz at 0.15 V.

| Corner | Top band at 0.55 V (GHz) | Bottom band at 0.15 V (GHz) | Least k | Greatest k |
|---|---|---|---|---|
| tt | 5.623 | 1.683 | 0.667 | 1.188 |
| ss | 4.381 | 1.516 | 0.856 | 1.319 |
| ff | 7.229 | 1.776 | 0.519 | 1.126 |

The bank covers 2.0 to 3.75 GHz at every corner only for k from 0.856 (ss, top end) to 1.126 (ff, bottom end), a spread of 1.32. At k = 0.8 the top band at ss reaches 3.505 GHz, the band search finds no band within half a span for N = 15 (cal_fail), and N = 14 locks at 0.547 V, inside the window but past 0.55 V less any drift reserve. At k = 0.856 N = 15 at ss locks at 0.550 V, on the window's edge, so a drift reserve of 0.07 V would raise the least k to 0.882.

The loop itself holds at both. With the band the search takes for every N, the least local Kvco/f of a lock point inside 0.15 to 0.55 V is 0.376 /V at k = 0.856 and 0.380 /V at k = 0.8 (ss), where the fast gear has 8.2 to 8.3 MHz and 68 deg. These figures come from `make slowdown MODEL_RUN=...` on the model bench's runs at tt, ss and ff of commit 9eef446 (signoff/naiad_step.toml), with the model's loop functions, the runs' own pump curves and the filter at each corner.

## Fix

None is made yet. The table below gives what would bring k = 0.8 back at every corner, from the same `make slowdown` run. The tool scales frequency in proportion to current, so its current ratio r is a frequency ratio that moves k to k r and must land between 0.856 and 1.126. The ring's frequency follows its current as about I^0.61 at ss (design review R54), so the current itself must rise by about r^1.6 there. Its power column scales the ring and V-to-I share of the whole PLL's 4.28 mW, from the loop bench of the CI run of 64fa7cf, which was not run again on this ring.

| Change | Needed for k = 0.8 | Cost |
|---|---|---|
| Ring frequency by its current | 1.070 to 1.408 times, 1.25 to restore the schematic's bank | 4.55 to 5.24 mW at tt against the 12 mW row |
| Band step, band 0 held | every step 7.6 % wider in ln f | least overlap 49.4 / 49.6 / 47.7 % |
| Band span | Kvco/f of the top band at ss from 0.47 to 0.78 /V about vmid | past the 0.75 /V of the plan's Section 4 |
| Three stages instead of five | k r = 1.33 | the bottom band at ff rises past 2.0 GHz |

The current is the cheapest of these, but no single current holds the whole extracted range, because 0.45 to 0.8 is a spread of 1.78 against the bank's 1.32. At k = 0.45 the ratio would be 1.90 to 2.50 (7.8 to 10.1 mW on the same scaling). A ring current set by a register, trimmed once the slowdown is known, or a bank whose top at ss stands 3.33 times its bottom at ff (2.47 now), would hold it. Any change to the ring's current reruns the jitter estimate.
