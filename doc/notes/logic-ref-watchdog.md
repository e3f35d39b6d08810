# Stopped reference left lock high

## Cause

Lock, the loss-of-lock flag and clk_en were all flopped on ref_clk alone, so a reference that stopped also stopped everything that could clear them. The detector meanwhile held dn high with no reference edge to reset it, vctrl fell to 0 V and the ring slowed from 3.0 GHz to 2.59 GHz at N = 12 (design review, R41). In the reference_stop case of the logic bench, run on the former RTL, lock and clk_en stayed high and lol low through a 20 us stop, and no band search followed the return (logic bench, signoff/naiad_step.toml).

## Fix

naiad_ref_watchdog counts reference edges in a three-flop Johnson count on ref_clk, crosses it into the div_clk domain through two flops, and counts div_clk cycles with no change. After six such cycles it raises an alarm. The alarm clears ref_ok at once through the asynchronous reset of a two-flop synchroniser on ref_clk, because a stopped ref_clk can clock nothing, and ref_clk releases ref_ok two edges after the alarm falls. While ref_ok is low, lock and clk_en are forced low and lol high at the outputs. On the first reference edge back the lock detector restarts its windows and raises one loss-of-lock event, which sets the sticky lol and lowers the sequencer's enable before ref_ok is released. With re-selection enabled the band search follows, so no search starts until the reference is back.

The count is sized from the vco bench's band tables, as given in the table below.

| div_clk | Source | Frequency (MHz) | Alarm after the last reference edge |
|---|---|---|---|
| fastest | band 15 at 0.735 V at ff, N = 8 | 915 | 9 cycles, 9.8 ns |
| slowest | band 0 at 0 V at ss, N = 15 | 101 | 9 cycles, 89 ns |

At the fastest div_clk the reference moves every 3 or 4 cycles, 5 if a synchronising flop resolves late, so a running reference never reaches the six quiet cycles. The slowest div_clk takes 22 reference periods to raise the alarm, since each of its cycles spans 2.5 of them.

In the reference_stop case (model loop, tt band table, N = 12) lock, lol and clk_en moved together 38.0 ns after the last reference edge, on the ninth div_clk edge. lol stayed high and clk_en low until the new lock, the band search started only after the return, and the loop locked again in band 9 after 2,357 reference cycles (9.4 us). The ring was at 2.590 GHz with vctrl at 0 V when the reference came back (logic bench, signoff/naiad_step.toml).

A runt reference edge is not a stop, and the watchdog ignores it. In the reference_runt cases (model loop, tt, N = 15) one runt edge at 0.25, 0.5 and 0.75 of a period is held as one count of slip, so lock, lol and clk_en stay as they were, while the model's ring peaks at 4.010, 3.895 and 3.836 GHz with clk_en high.
