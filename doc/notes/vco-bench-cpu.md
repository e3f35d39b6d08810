# Oscillator bench over its CPU share

## Cause

The vco bench ran all 16 bands at seven control voltages, 112 points, and took 419 to 452 s a corner on two ngspice processes, about 15 CPU-minutes against the 8 of the plan. The rows range_low, range_high and band_overlap need only 0.15 and 0.55 V, 32 points. Every point runs at its 2 ps step limit from start to end, and device evaluation takes about 90 % of the analysis time, so the cost follows the time points. A point ran for 0.4 ns plus 5.5 periods of the band's slowest point at 0 V and ss (SLOWEST_HZ scaled by BAND_RATIO), which held 7 to 13 rising edges at 0.15 and 0.55 V where the figures count 5. At ff the 32 points alone, run that way, took 53,402 time points and 466 s of CPU.

## Attempts

The table below gives what was tried at ff, on decks cut from the bench's own runs unless it says otherwise.

| Change | Result | Taken |
|---|---|---|
| Step limit 3 ps | band 0 at 0.15 V ran to its end, but band 7 and band 15 at 0.55 V stopped with a time step too small (itune at 1.71 ns, xvi.pd_b at 1.11 ns) | no |
| Step limit 4 ps | bands 0, 7 and 15 stopped with a time step too small at 0.47 to 1.12 ns (xbias.core_ngate, xvi.pd_b, itune) | no |
| KLU, vntol 10 uV and abstol 0.1 nA (tt, two points) | KLU 2 % less analysis time, the tolerances 4 % fewer iterations | no |
| Operating point without gmin stepping (gminsteps=0) | 237 iterations for the operating point at tt against 665, 503 at ff against 544, and no fallback past source stepping | no |

## Fix

The bench runs every band at 0.15 and 0.55 V only. Each run lasts five periods of a guide, a point measured just before it that is slower: the next lower band at the same control voltage, or band 0 at 0.15 V for band 0 at 0.55 V. The first run, band 0 at 0.15 V, takes five periods of SLOWEST_HZ. Edges are counted from the first rising edge, because the ring starts from alternating nodes and its first rising edge came 0.47 to 0.55 of a period in, with every later period steady (tt and ff runs of the landed bench). Exactly the first five edges are counted, four periods, so the alternation of about 0.3 % that the divider's first cell leaves on the periods cancels. The bias share is taken at the first of them and the drift compares its first and last two periods, as before.

The local Kvco/f needs the inner points and has moved to the model bench. The whole table, every band at every point from 0 V to vdd with the landed run lengths, is still measured by `make band-table` (NAIAD_VCO_TABLE=1), which writes tests/cases/band_table_CORNER.csv. At tt it took 1396 s of CPU for 186,907 time points, in one ngspice run beside other benches, and wrote a table identical to the committed one, with the landed figures (fmin 1.7566 GHz, fmax 5.4471 GHz, overlap 49.49 %, span 17.001 %).

The table below gives `signoff sim` of the vco bench at each corner after the change, run beside other benches (load average 4 to 8 on 8 cores), so its CPU seconds vary by tens of percent from run to run. The time points do not. The landed bench's 112 points took 186,907 time points at tt, and its 32 window points at ff took 53,402.

| Corner | Time points | cpu_s | Largest change of a band frequency, % | freq_drift_max_pct |
|---|---|---|---|---|
| tt | 32,122 | 308 | 0.029 against the band table run | 0.045 |
| ss | 36,579 | 419 | 0.031 against the committed table | 0.046 |
| ff | 29,191 | 274 | 0.020 against the landed run | 0.044 |

The drift now compares the first two periods of the run with the next two. It rose from 0.011 and 0.017 % to 0.045 and 0.046 % at tt and ss, against the 0.2 % of the settled-start check. At ss the bench is still over 5 CPU-minutes on this machine, at about 11.5 ms of CPU a time point against 9.6 at tt.
