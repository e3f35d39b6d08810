# Band bank misses 3.75 GHz at ss with an extracted ring

## Cause

An extracted ring runs at 0.45 to 0.8 of its schematic's frequency, and nothing is drawn, so the bank has to hold the range with every band slowed by that factor k. The overlap row is a share of each band's own span, so a common k leaves it unchanged (49.5 / 50.4 / 46.6 % at tt / ss / ff). The ends alone bound k. On the committed band tables (tests/cases, `make band-table`) the table below gives the least k at which the top band still reaches 3.75 GHz at 0.55 V and the greatest k at which the bottom band still reaches 2.0 GHz at 0.15 V.

| Corner | Top band at 0.55 V (GHz) | Bottom band at 0.15 V (GHz) | Least k | Greatest k |
|---|---|---|---|---|
| tt | 5.447 | 1.757 | 0.688 | 1.139 |
| ss | 4.333 | 1.584 | 0.865 | 1.262 |
| ff | 6.873 | 1.859 | 0.546 | 1.076 |

The bank covers 2.0 to 3.75 GHz at every corner only for k from 0.865 (ss, top end) to 1.076 (ff, bottom end), a spread of 1.24. At k = 0.8 the top band at ss reaches 3.47 GHz, the band search finds no band within half a span for N = 15 (cal_fail), and N = 14 locks at 0.576 V, outside the pump's matched range. At k = 0.865 N = 15 at ss locks at 0.550 V, on the window's edge, so a drift reserve of 0.07 V would raise the least k to 0.892.

The loop itself holds at both. With the band the search takes for every N, the least local Kvco/f of a lock point inside 0.15 to 0.55 V is 0.323 /V at k = 0.865 and 0.320 /V at k = 0.8 (ss), where the fast gear has 6.3 to 6.9 MHz and 70 deg (`make slowdown`, the model's loop functions with the model bench's pump currents and filter at ss).

## Fix

None is made yet. The table below gives what would bring k = 0.8 back at every corner, from `make slowdown`. The ring's frequency follows its current, so a current ratio r moves k to k r, which must land between 0.865 and 1.076.

| Change | Needed for k = 0.8 | Cost |
|---|---|---|
| Ring and V-to-I current | 1.082 to 1.345 times, 1.25 to restore the schematic's bank | 4.59 to 5.24 mW at tt against the 12 mW row, with the loop bench's 4.28 mW and the ring and V-to-I share (3.85 mW) scaled |
| Band step, band 0 held | every step 9.1 % wider in ln f | least overlap 45.2 / 46.3 / 42.0 % |
| Band span | Kvco/f of the top band at ss from 0.45 to 0.81 /V about vmid | past the 0.75 /V of the plan's Section 4 |
| Three stages instead of five | k r = 1.33 | the bottom band at ff rises past 2.0 GHz |

The current is the cheapest of these, but no single current holds the whole extracted range, because 0.45 to 0.8 is a spread of 1.78 against the bank's 1.24. At k = 0.45 the ratio would be 1.92 to 2.39 (7.8 to 9.0 mW). A ring current set by a register, trimmed once the slowdown is known, or a bank whose top at ss stands 3.33 times its bottom at ff (2.33 now), would hold it. Any change to the ring's current reruns the jitter estimate.
