# Ring and tuning noise against the jitter row

## Cause

The jitter estimate at the slow corner was 14.0 ps rms against the 5 ps row (benches/noise.py on the model bench's ss header and netlist, signoff/naiad_step.toml, 3.75 GHz in the narrow gear, 10 kHz to 125 MHz, reference taken as noiseless). It is an estimate from the ring's impulse sensitivity function and .noise, not a simulation of noise. The table below gives each source of the first-cut ring against its budget.

| Source | Budget (ps) | ss (ps) | tt (ps) |
|---|---|---|---|
| Ring, stages and mirrors | 3.5 | 10.2 | 8.0 |
| V-to-I and bias | 2.0 | 9.6 | 8.4 |
| Pump and its amplifiers | 1.5 | 0.38 | 0.34 |
| Filter resistor | 1.0 | 0.78 | 0.63 |
| Divider and detector | 0.5 | 0.22 | 0.19 |
| Root sum of squares | 5.0 | 14.0 | 11.6 |

The ring was limited by thermal noise, not by flicker. Its ISF, from 40 kicks of 26 aC in one transient (band 15 at 0.364 V, ss), has a Gamma_rms of 0.63 and a Gamma_dc of 0.018 on a q_max of 2.2 fC, and the free-running ring gave -73.3 dBc/Hz at 1 MHz (stages -75.2, mirrors -77.8). The stages' flicker meets their white noise near 60 kHz, well inside the loop's 2.6 MHz, and the starving devices carry most of the noise. Each ring node held only 2.2 fC, and the ring with its V-to-I drew about 0.29 mA at ss (0.27 mW at tt), a figure of merit near -152 dB against the -160 dB that the plan assumed. Longer devices would not help, but more charge a cycle would.

The V-to-I and bias share reaches itune by two paths. The two floor mirrors (Nfloor in naiad_ring and naiad_vi) copy the bias core's relative noise, and the channel noise of the pd_b driver reaches the gate of Noffs. Referred to vctrl at 1 MHz, the bias core gave about 140 nV/rtHz and the V-to-I's own devices about 90 nV/rtHz, against a Kvco of 1.76 GHz/V.

## Trade

The trade was tried on copies of the first-cut naiad_ring_stage, naiad_ring and naiad_vi made by `benches/noise.py --ring-scale K`, run with the header and netlist of a `signoff sim` of the model bench at the corner. The fin count of every device that carries the ring's current is multiplied by K, so the current and the node charge grow together and the frequency holds. `--quiet-floors` also feeds the gates of both Nfloor devices and of Noffs through 1 Mohm and 2 pF (80 kHz). The table below gives those runs, each a whole estimate at its corner. Ring and V-to-I power is the rise of the oscillator deck's supply current over the scaled runs, divided by K - 1, times the supply.

| Copy | Corner | Lock (band, vctrl) | Bandwidth (MHz) | Ring (ps) | V-to-I and bias (ps) | Total (ps) | Ring and V-to-I (mW) |
|---|---|---|---|---|---|---|---|
| as drawn | ss | 15, 0.364 V | 2.63 | 10.2 | 9.6 | 14.0 | 0.19 |
| K = 10 | ss | 15, 0.226 V | 2.03 | 4.2 | 12.1 | 12.8 | 1.83 |
| K = 14 | ss | 14, 0.421 V | 2.63 | 2.8 | 8.4 | 8.9 | 2.73 |
| K = 14, quiet floors | ss | 14, 0.423 V | 2.63 | 2.6 | 1.3 | 3.0 | 2.73 |
| as drawn | tt | 13, 0.286 V | 2.73 | 8.0 | 8.4 | 11.6 | 0.27 |
| K = 14 | tt | 12, 0.367 V | 3.04 | 2.0 | 6.7 | 7.1 | 3.83 |
| K = 14, quiet floors | tt | 12, 0.368 V | 3.04 | 1.9 | 0.94 | 2.2 | 3.83 |

The ring's share follows 1/sqrt(K) at a fixed lock point. Scaling alone leaves the V-to-I and bias near 8 ps, because a floor of any size copies the bias core's relative noise, so the floor and offset gates are filtered as well.

## Fix

K = 14 and the gate filters are applied to spice/naiad_ring_stage.sp, spice/naiad_ring.sp and spice/naiad_vi.sp. The ports are unchanged. The bias diodes (Ndiof, Nbias), band-code inverters, output tap and tuning-gate switches keep their size, so each floor mirror now copies its 20 uA reference 14 times. The table below lists the scaled devices.

| Cell | Device | Fins before | Fins now |
|---|---|---|---|
| naiad_ring_stage | Nstp, Ninp | 12 | 168 |
| naiad_ring_stage | Ninn, Nstn | 6 | 84 |
| naiad_ring_stage | Ncap0 to Ncap3 | 6, 12, 24, 48 | 84, 168, 336, 672 |
| naiad_ring_stage | Nsw0 to Nsw3 | 3, 6, 12, 24 | 42, 84, 168, 336 |
| naiad_ring_stage | Npark0 to Npark3 | 1 | 14 |
| naiad_ring | Ndiop, Nmirp, Ndion | 48, 12, 6 | 672, 168, 84 |
| naiad_ring | Nfloor | 4 | 56 |
| naiad_vi | Ntunn, Ntunp | 2 | 28 |
| naiad_vi | Noffs, Nfloor | 7, 4 | 98, 56 |
| naiad_vi | Npd_n, Npd_p | 1 | 4 |

The gates of both Nfloor devices and of Noffs are fed through 1 Mohm and 2 pF (80 kHz at tt), the values of the trade above. A smaller filter was not taken, because the floors and the offset carry most of itune and their noise near the 2 to 3 MHz loop bandwidth falls only in proportion to the corner frequency. A 2 us filter alone would take about 5 time constants (10 to 15 us) after power-down is released to bring the tuning current within 1 %, far past the 64-cycle bias wait, and the settling runs of the benches, which start from zero and check every node over their last 100 ns of 600 ns, would never pass. Each filter resistor is therefore shorted by a transmission gate while a timer runs. In naiad_vi the timer is an RC of 1 Mohm and 0.25 pF from pd_b, cleared by pd. naiad_ring has no pd port, so its timer is cleared while a skewed inverter on its floor diode finds no bias current, which is also the case in power-down. Once the timer's inverter trips, a weak pmos latches the timer node to the rail. A one-fin minimum-length latch device stopped the transient with a time step too small at the trip, and the 336 nm device does not. The pd_b driver is four fins, so that it charges the offset filter through its bypass in a few nanoseconds.

The table below gives the start after power-down, from a transient of naiad_bias, naiad_vi (vctrl at 0.35 V) and the ring's mirrors started from zero, with pd driven through naiad_inv, released at 100 ns and raised again at 4 us. The deck is not a committed bench. At ff it stopped with a time step too small at 130 ns, naming pd, with the cells as drawn before this change as well, and it was run there with a 0.2 ns step limit.

| Corner | Bypass ends (ns) | Within 1 % (ns) | Within 0.1 % (ns) | itune (mA) |
|---|---|---|---|---|
| tt | 168 to 185 | 68 | 144 | 3.24 |
| ss | 249 to 265 | 120 | 355 | 2.28 |
| ff | 106 to 122 | 39 | 76 | 4.68 |

Times are from the release of pd. The tuning current is within 1 % of its final value well inside the 64-cycle (256 ns) bias wait at every corner, so the logic's wait needs no change. With pd raised again, the tuning current falls under 1 % of its value within 56, 116 and 26 ns (tt, ss, ff), and the ring's floor gate follows its undriven bias output down over about 0.5 us.

## Result

The scaled cells were first taken out of the design again, because the oscillator deck at ff found no operating point with them (note on the oscillator's operating point at ff). Holding the two timers' wake nodes at their settled rail while ngspice finds it mended that, and the whole configuration was then run in CI on the scaled cells (.ci/run on a clean clone, signoff/naiad_step.toml). The table below gives the jitter estimate of that run by source (model bench, ss).

| Source | Budget (ps) | ss (ps) |
|---|---|---|
| Ring, stages and mirrors | 3.5 | 3.29 |
| V-to-I and bias | 2.0 | 1.53 |
| Pump and its amplifiers | 1.5 | 0.39 |
| Filter resistor | 1.0 | 0.70 |
| Divider and detector | 0.5 | 0.20 |
| Root sum of squares | 5.0 | 3.72 |

The estimate meets the 5 ps row and the 4 ps stretch. The lock point is band 15 at 0.2225 V, where Kvco/f is 0.36 /V and the narrow-gear bandwidth 1.97 MHz. The ring's node charge is 28.8 fC (q_max) and the free-running ring gives -84.5 dBc/Hz at 1 MHz. Seven times, a drain or source resistance generator of the kit's model read orders of magnitude above its channel's noise at one frequency point, and the estimate took it out there (noise_rejected_generators, benches/noise.py), against none on the first-cut ring.

The same CI run gives the oscillator's range as 1.757 / 1.584 / 1.859 to 5.447 / 4.333 / 6.873 GHz at tt / ss / ff (vco bench), and the whole transistor PLL at 3.75 GHz draws 4.27 mW at tt against 0.70 mW on the first-cut ring, inside the 12 mW power row (loop bench, transistor runs).
