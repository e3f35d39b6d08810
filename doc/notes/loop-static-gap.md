# Whole run's static phase error against the settling run's

## Cause

The whole 700 ns transistor run (`make loop-full CORNER=tt`) read a static phase error about 5 ps from the settling run's in earlier records (design review, R40). A slow drift of the ring's free-running frequency was suspected, and the floor and offset gate filters of the V-to-I and the ring (1 Mohm and 2 pF, 2 us at tt) were the first suspects. They were indeed not settled at the start of every run of the whole PLL. The runs held every node of naiad_pll at its value from the 600 ns settle of the bias, pump, filter and V-to-I, and the ring's nodes from the 0.4 ns snapshot of the clocked blocks, while ngspice found the operating point. The table below gives the three filter nodes at the start of the whole run at tt, their DC value from the run's own operating point once they are left free, and their move between the first and the last 50 ns of the run.

| Node | Start, V | DC value, V | Move over the run, mV |
|---|---|---|---|
| xpll.xvi.offset | 0.699448 | 0.699729 | +0.078 |
| xpll.xring.floor | 0.309596 | 0.309360 | -0.065 |
| xpll.xvi.floor | 0.309438 | 0.309360 | -0.021 |

The settle releases each filter's bypass about 170 ns after the bias appears, and the filters then need microseconds, so the offset gate was still 0.28 mV short at 600 ns. The ring's floor sat 0.24 mV high, 0.09 mV of it from the settle and 0.15 mV from the snapshot, whose start with uic kicks the node. The DC values lie 0.09 to 0.27 mV under the filters' inputs (0.309455 V on ibias, 0.699998 V on pd_b) by the current that the devices on each node and the decks' 10 Gohm shunts draw through the 1 Mohm resistors.

Pilots of the whole PLL at the same control voltage (0.3687 V, 23 ns at 3 ps) give the weight of each node. The ring ran at 3.750445 GHz from the landed start, at 3.749514 GHz with only the offset gate held at its landed value, and at 3.750770 GHz with all three nodes at their DC value. The offset's 0.28 mV is therefore worth 1.26 MHz and the two floors' 0.24 and 0.08 mV are worth 0.93 MHz, in opposite directions. With their 2 us time constant the offset sped the ring up by about 0.6 MHz a microsecond in the whole run and the floors slowed it by about 0.5, so the net drift at tt was about 0.1 MHz a microsecond, a tenth of what a 5 ps gap needs.

The two runs at tt were compared cycle by cycle (`python3 -m model.cycles`), the whole run against the settling run of the loop bench at tt from the same commit. The whole run follows the settling run within 2.2 ps a cycle through the fast gear and up to cycle 88. From there the settling run's error decays smoothly, while the whole run's holds near +4 ps to cycle 100 and then falls in two steps (cycles 100 to 108 and 124 to 140), up to 4.2 ps behind. From cycle 160 on the two agree within 0.1 ps, and at cycle 169, the whole run's last, they read -7.21 and -7.17 ps. The table below gives the means of the last two 32-cycle windows of the cycles that both runs hold, with the row's figure of each run over its own last 32 cycles.

| Record | Cycles 106 to 137, ps | Cycles 138 to 169, ps | Drift, ps | Row's figure, ps |
|---|---|---|---|---|
| whole run, landed start | -0.01 | -5.77 | -5.76 | 5.769 |
| whole run, filters at DC | 0.16 | -5.39 | -5.55 | 5.387 |
| settling run | -3.37 | -6.52 | -3.15 | 6.764 (cycles 143 to 174) |

At tt the two runs therefore end within 2 ps of each other, and the gap of about 5 ps has not come back. The row's figures differ by 1.0 ps for two reasons. The settling run counts five cycles more, on a tail still falling by about 0.025 ps a cycle (design review, R44), which is worth 0.24 ps, and the whole run's late steps leave it 0.75 ps above the settling run over cycles 138 to 169. The earlier gap moved with the settling run's step setting (0.93 ps at 5 ps with the default options, 6.76 ps at 10 ps with chgtol 1e-16 and trtol 1), while the whole run's figure stayed near 5.7 ps, so it was the settling run's step error (doc/notes, settling run not converged in its time step) and not a drift. The whole run keeps the default options at its 3 ps limit, the setting under which the settling run at 5 ps held plateaus with hops of about 4.6 ps (doc/notes, loop bench over its CPU budget), so its plateau and steps are likely its own step error. A whole run at a tighter setting was not made. Neither were whole runs at ss and ff, so the gaps that R40 recorded there have not been checked against the present settling runs.

## Fix

The start of every run of the whole PLL (pilots, early and late runs, whole run) leaves the three filter nodes out of the held nodes, so the run's operating point puts them at their DC value, as the oscillator deck already did. In the whole run at tt they then moved by under 1 uV over 700 ns, and the run ended within 0.06 ps of the settling run at cycle 169 and within 1.14 ps of it over cycles 138 to 169. The table below gives the two whole runs at tt.

| Figure | Landed start | Filters at DC |
|---|---|---|
| vctrl for lock after the pilot, V | 0.3687 | 0.3687 |
| pilot's error from 3.75 GHz, % | 0.01186 | 0.02054 |
| first counted error, ps | -248.38 | -248.12 |
| locked cycles, of 170 | 164 | 164 |
| static phase error, ps | 5.769 | 5.387 |
| drift between the last two windows, ps | -5.756 | -5.547 |
| decay constant, ns | 11.38 | 11.53 |
| full_model_error_pct, % | 3.694 | 3.788 |
| analysis time, s | 4827 | 4822 |
| time points | 235,645 | 235,609 |

The whole deck now also writes the filter nodes, the bias outputs, itune and the tuning gate to slow.txt, and its report writes phase.csv and prints the means of the last two 32-cycle windows and their drift.

The loop bench at tt was run with this start (pool of one) and without it (pool of two). The settling run, which has no V-to-I or ring, gave the same waveforms point for point (100,922 time points, 169 locked cycles, static phase error 6.764 ps). The pilot now runs 0.0145 % fast of 3.75 GHz against 0.0070 %, and the control voltage for lock stays at 0.3719 V. The early and late runs' gap moved from 40.59 to 39.91 ps in the first cycle and from 19.32 to 18.93 ps in the last, with the same count and sign, and the model follows that gap within 4.67 % against 2.23 %, under the 5.02 % of its settling comparison, which sets model_error_pct. Power moved from 4.2688 to 4.2691 mW.

At ss, with this start, the loop bench's settling run repeated the figures of the datasheet's CI run (96,403 time points, 168 locked cycles, 3.422 ps). Its pilot ran 0.0052 % slow of 3.75 GHz, the early and late runs' gap went from 40.00 to 20.82 ps with no count or sign error, the model followed that gap within 1.18 %, and every row of the bench was met.

At ff the same held: the settling run repeated the CI run's figures at 9 ps on its first setting (113,112 time points, 170 locked cycles, 7.343 ps), the pilot ran 0.0122 % slow, the early and late runs' gap went from 39.91 to 15.21 ps with no count or sign error, the model followed it within 3.03 %, and every row was met.

On the design with the output gate and the ring's power-down, at the commit of the datasheet's Section 5 CI run, the whole run at tt read -5.245 ps over cycles 138 to 169 against -6.527 ps in that CI run's settling run, 1.28 ps apart, and 164 of 170 cycles locked (make loop-full CORNER=tt, 5191 s).
