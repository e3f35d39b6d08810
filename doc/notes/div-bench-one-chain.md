# Divider bench ran past its time limit at ss

## Cause

With the ring scaled by 14, the divider bench took 999 to 1117 s of CPU a corner in the CI run, against the 6 CPU-minutes a corner of the plan's budget. Its three runs now go one after another, and on a busy machine the bench at ss was stopped by its 30-minute limit after 1,286 s of CPU. The top-band run had taken 719 s for 126,969 Newton iterations, the wide chain 558 s for 154,629, and the near chain was stopped at 152 of its 192 ns (divider bench, ss). The top-band run spent 483 of its 547 ring periods on the 20 divided periods counted at each ratio and their margin, and every chain change costs three divided periods of the ratio held, since a request is sampled on a retimer edge and acknowledged two edges later.

## Fix

The two chains are replaced by one, 8, 15, 8, 9, 8 repeated at two request phases, so that 8 to 15, 15 to 8, 8 to 9 and 9 to 8 each meet both phases. The step of one is 8 to 9 instead of 12 to 13. Both change only the first cell's bit, and 8 to 9 has the shortest waits. One chain also saves a first load from an unknown held ratio and a tail.

Two request phases, on the rising input edge and half a period later, replace eight. The held bits change on the retimer edge two edges after the one that samples n_req, so the 2/3 cells meet a new ratio at the same point of their count whatever the request's phase. The phase only sets where the request falls against the sampling edge, which follows a rising input edge by 105 ps at ss and 80 ps at tt, and the two phases put it on either side.

The top-band run counts three divided periods at each ratio instead of 20. Once a ratio is loaded, the ring and divider repeat every divided period, so a miscount recurs in every period. The run is now 156 ring periods, 64 of them spent loading. It is now solved with KLU, as the chains were. Over its first 8 ns at ss, KLU took 50 s against 55 s for the same iterations in one back-to-back comparison, with ring and divider edges within 0.2 ps.

Looser vntol (10 uV) and abstol (0.1 nA) saved 3 % and 6 % of the iterations over 20 ns of the chain and 8 ns of the top-band run at ss, and were not kept. The chain's step limit, chgtol, acknowledge gap and tail are unchanged.

The table gives the figures before, from the CI run in the datasheet (two chains, 20 top-band periods), and after, from `signoff sim` of the divider bench at each corner on a busy machine.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| short phases | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong ratio counts | 0 | 0 | 0 | 0 | 0 | 0 |
| shortest steady phase, ps | 1062.8 | 1062.8 | 1062.0 | 1061.7 | 1064.3 | 1064.2 |
| narrowest phase, ps | 1062.2 | 1062.2 | 1061.5 | 1061.4 | 1064.1 | 1064.2 |
| delay, ps | 84.17 | 84.33 | 110.00 | 110.05 | 64.85 | 64.84 |
| top band, GHz | 5.731 | 5.7321 | 4.496 | 4.4961 | 7.319 | 7.3213 |
| top-band wrong counts | 0 | 0 | 0 | 0 | 0 | 0 |
| bench CPU, s | 1117 | 474 | 999 | 551 | 1110 | 553 |

The shortest steady phase now includes N = 9 (its high phase, 1061.7 ps at ss) and no longer N = 12 and 13. The delay was the mean of two chains' medians and is now one chain's median. On the same machine the landed bench at ss gave 110.05, 1062.0 and 1061.5 ps from its wide chain and 4.4955 GHz from its top-band run before it was stopped.

The bench now takes 115,794 Newton iterations at ss, 131,246 at tt and 138,862 at ff, against about 450,000 at ss for the landed bench (the near chain estimated from its length). Its CPU time on the busy machine, 474 to 553 s a corner, is still above the plan's 6 minutes. The top-band run now has about a third of the bench's iterations, and the chain is at the least that its changes allow: a first load from any held ratio, two rounds of four changes at three divided periods each, and a tail.
