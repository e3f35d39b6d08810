# Ratio steps past 3.75 GHz with the output gate open

## Cause

In a step of N inside the band the fast gear's pulses through R lift vctrl against C2 for a few nanoseconds after each long detector pulse of the first cycles, and the ring follows. Read at reference edges the loop settles with under 1 % of overshoot, but read at every piece of the model's integration the output peaks 33 to 102 % of the 250 MHz step above the new frequency, 65 to 101 ns after the request. Steps into N = 14 and 15 then pass 3.75 GHz while clk_en is high: 14 to 15 peaks at 3.924, 3.860 and 4.005 GHz at tt, ss and ff, and 13 to 14 at 3.746 GHz at ff (model bench, signoff/naiad_step.toml).

## Fix

A step up into N = 14 or above lowers clk_en before the new ratio goes out, as a band change does. model/bands.py holds the band search, the keep test (a step to N' keeps band b when 4 (|c_b r - 64 N'| + r) <= 22 N', c_b being the band's count at table ratio r and 22 the KEEP reset value in 1/256 of the target) and this gate, with the logic's reset values as named constants. The model bench takes every step N to N + 1 from the band that the search takes for N on a table counted at N, runs each step that keeps its band with the fast gear for 64 cycles, and prints the highest output frequency over the steps left open as step_peak_ghz (project row step_peak, at most 3.75 GHz). The gated steps' peaks are printed as step_peak_gated_ghz and every step goes into steps.csv in the run folder.

The table gives each step's peak and its overshoot in percent of the step, as the model bench printed them in the clean-clone CI run of 3be60ee (model bench, signoff/naiad_step.toml, model with parameters from the schematic). A step marked band change is not kept by the keep test and is taken behind the gate with a new band.

| Step | tt | ss | ff |
|---|---|---|---|
| 8 to 9 | band change | band change | band change |
| 9 to 10 | band change | band change | band change |
| 10 to 11 | 2.885 GHz, 53.8 % | band change | band change |
| 11 to 12 | 3.129 GHz, 51.7 % | 3.103 GHz, 41.2 % | 3.174 GHz, 69.7 % |
| 12 to 13 | band change | 3.354 GHz, 41.4 % | band change |
| 13 to 14, gated | 3.662 GHz, 64.8 % | 3.605 GHz, 42.0 % | 3.746 GHz, 98.5 % |
| 14 to 15, gated | 3.924 GHz, 69.6 % | 3.860 GHz, 44.1 % | 4.005 GHz, 102.0 % |

A step's band needs its curve well above the lock point. Whole curves of the four step bands at tt added 108 CPU-seconds to the bench (314 s against 206 s), which would take it past its share at ss. Each step band without a whole curve of its own therefore takes the relock band's curve, scaled through the band's own measured points (its frequency at vmid and the two levels of each of its lock runs). Against whole curves of the same bands run at each corner, the scaled curves moved every peak by at most 5.6 MHz (tt, 10 to 11), and the same steps pass 3.75 GHz with either. With pieces of half the length the peaks moved by at most 0.35 MHz. The step runs take 3 to 8 CPU-seconds of the bench.
