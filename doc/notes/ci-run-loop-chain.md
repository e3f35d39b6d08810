# CI run held by the loop bench's chain at ff

## Cause

A clean-clone CI run took 31.7 minutes on eight cores, and a later one on a machine of the same kind 34.5 minutes, against the 30 that the plan aims at. The run used 160 CPU-minutes of user time, which eight cores hold in 20 minutes, but its load averaged about 5 of the 8 (one-minute load, read every minute through that run), for three reasons read from its folders:

- The loop bench at ff ran its preset (2.2 minutes), its pilot (4.0) and then its settling run (11.8) one after another, with the early and late transistor runs (6.0 and 7.3) in the one slot left beside the settling run. The settling run waited for the pilot only for the stand-in's fit: the whole PLL's frequency over the oscillator deck's, and the divided clock's edges and duty and the reference drivers' delay.
- signoff ran four benches side by side with two ngspice runs each, but each bench runs a single deck for much of its time (band search, pilot, settled starts), so two to four of the eight cores stood idle through much of the first ten minutes and most of the last eight.
- The planted faults rerun the model bench at ss and the logic bench after the rows, and both ran on one core for most of their 3.6 and 2.6 minutes: the model bench measured its 16 band centres and 8 lock points one after another, and the logic bench ran its 17 cocotb tests in one simulator.

## Fix

- The loop bench's settling run no longer waits for the pilot. A divider edge run, the divider from a clock at 3.75 GHz into the detector's input stage and the logic's clock root, with N = 15 loaded through n_req and n_ack and the reference drivers' probe chain, runs beside the preset and gives the stand-in its edges, duty and the drivers' delay. The stand-in's frequency is the preset band's curve moved by the step offset, which the bench already measures for the pilot's start; in the CI run above the step offset and the pilot's fit agreed within 0.04 % at every corner (0.99789 against 0.99787 at tt, 0.99815 against 0.99776 at ss, 0.99949 against 0.99941 at ff). The pilot's own fit and edge are printed beside them (pilot_fit_scale, pilot_div_rise_ps, pilot_div_duty). The settling run holds no slot of the bench's pool, so the pilot and then the two transistor runs go beside it, and the bench keeps at most one run more than its pool.
- With naiad_pfd itself on div_clk, the divider edge run's start from zero volts stopped at the first divided edge at ff with a time step too small on the clock driver's output, and it took 210 s at ff with chgtol 1e-18. With the detector's two-fin input stage in its place, as in the divider bench, it ran at ff in 98 s at the whole PLL's 3 ps limit, and gave against the pilot of the CI run: divider delay 64.84 against 64.72 ps, duty 0.26611 against 0.26614, rise 5.00 against 5.40 ps, fall 4.81 against 5.18 ps, drivers' delay 7.66 against 7.74 ps. The rises are two or three time points of a 5 ps step limit (3 ps at ff) and move with where the points fall.
- With the stand-in fitted to the divider edge run, the settling run at ff stalled at 11.2 ns at the 10 ps limit with chgtol 1e-16 and trtol 1, with a time step too small on the stand-in's output, on a divided falling edge. The same deck with the stand-in's edges taken from the pilot (rise 5.40 and fall 5.18 ps in place of 5.00 and 4.81) stalled at 22.2 ns, with a series 100 ohm at the stand-in's output also at 22.2 ns, and with method gear at 10.1 ns; at 7 ps it ran through 30 ns with either fit. A stand-in whose divided clock is drawn from a cosine of the phase, with no wrap, ran through 30 ns at 10 ps with equal rise and fall widths, but with the fitted ones it stalled at 11.2 ns as before, so it was not kept. The 10 ps stall thus comes at some fits and not at others, as the loop bench's earlier note found for 5 ps against 4 ps; its cause is still open. The settling run now takes 9 ps at ff, where the deck of a clean-clone CI run ran through its 700 ns in 113,112 time points (133,692 at 7 ps in that CI run), and the two records agreed within 0.07 ps in every cycle (static phase error 7.34 against 7.36 ps); it takes 10 ps at tt and ss, where the new fit ran through (loop bench at tt and ss, run outside sign-off, and that CI run). After a stall the bench runs the next setting (7 and 5 ps with the tight options, then the default options), but signoff voids a run whose command printed an ngspice error, and the run at ff that stalled at 10 ps and ran through at 7 ps gave no row a value in `signoff sim`. So in sign-off the first setting of each corner must run through.
- make test gives signoff half as many benches again as the cores hold at the pool's size (6 on 8 cores, 1 on 2 cores); the benches beside the loop bench run at a lower priority, so the loop bench keeps its cores.
- The model bench runs its band centres in chains side by side, one a slot of its pool, cut by run length (bands 15 to 6 and 5 to 0), each chain's top band bounded from the slowest corner; it runs its lock points side by side, each ratio in folders of its own; and its detector and divider runs go beside the jitter estimate's runs, which need only the lock point at N = 15, and the estimate then takes the reset delay. Run first, beside the settled start and the pump curves, they had held both slots of the pool and delayed the band centres by 30 s.
- The jitter estimate shares its 20 kick phases between runs side by side, one a slot of the pool, each from the same start. Its runs took 47 s against 96 s at ss, and the jitter estimate moved from 3.820 to 3.804 ps, since the kicks now meet the ring at other points of its phase (model bench at ss, run outside sign-off). The first run's record gives the free-running cycle that the bias points, slew and supply current are read from, as the whole run's did.
- The logic bench runs its cocotb tests in two groups of about 110 s each, side by side when the pool holds two.

The loop bench's figures before (the CI run of 31.7 minutes) and after (`signoff sim` of the loop bench with a pool of two, tt and ss side by side, ff beside a model bench run at ss; the ff run is the one that stalled at 10 ps, with its figures from the 7 ps run):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| locked cycles, of 175 | 169 | 169 | 168 | 168 | 170 | 170 |
| static phase error, ps | 6.964 | 6.764 | 2.426 | 3.422 | 7.402 | 7.364 |
| model_error_pct | 5.05 | 5.02 | 5.14 | 5.20 | 5.51 | 5.53 |
| count and sign errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power, mW | 4.27 | 4.27 | 3.09 | 3.09 | 6.28 | 6.28 |
| divider edge run, CPU s | | 53 | | 54 | | 66 |
| bench CPU, s | 1465 | 1625 | 1391 | 1560 | 1914 | 2117 |
| bench wall time, s | 912 | 774 | 873 | 774 | 1174 | 942 |

A clean-clone CI run after these changes took 27.1 minutes on the eight cores: 23.2 for the rows and 3.3 for the faults, 183 CPU-minutes of user time. The rows end with the divider bench, and the loop bench at ff ran 17.1 minutes from 4.2 minutes in. With every core busy, the run is now bound by the benches' CPU rather than by one bench's chain. Its figures are in the datasheet's Section 5.1. A later clean-clone run of the same design (every row's value the same) took 30.2 minutes, 204 CPU-minutes: the loop bench took 1922 / 1901 / 2618 CPU-seconds against 1666 / 1634 / 2235 on the same decks.

That move does not come from the run's own load. The first 60 ns of the tt settling deck, run on this machine outside CI, took 79.0 CPU-seconds alone, 76 to 82 each with eight copies at once and 76 to 81 each with fourteen copies at once on the eight cores. An earlier reading here, that a run takes more CPU with every core busy (the oscillator bench at tt at 288 CPU-seconds against 218 in a run with four benches side by side), put down to the load what this test shows comes from the machine. A third clean-clone run, of the commit after with only the pending list and docs changed, printed the same value for every row and took 26.0 minutes (22.4 for the rows, 3.0 for the faults, 171 CPU-minutes of user time, loop bench 1584 / 1530 / 1997 CPU-seconds), and CI on the landing machine took 26.3 minutes for that commit. Three of the four clean-clone runs of this design ended under 30 minutes and one 0.2 minutes over it, with the same figures in each.
