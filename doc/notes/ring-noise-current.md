# Ring and tuning noise against the jitter row

## Cause

The jitter estimate at the slow corner is 14.0 ps rms against the 5 ps row (benches/noise.py on the model bench's ss header and netlist, signoff/naiad_step.toml, 3.75 GHz in the narrow gear, 10 kHz to 125 MHz, reference taken as noiseless). It is an estimate from the ring's impulse sensitivity function and .noise, not a simulation of noise. The table below gives each source of the ring as drawn against its budget.

| Source | Budget (ps) | ss (ps) | tt (ps) |
|---|---|---|---|
| Ring, stages and mirrors | 3.5 | 10.2 | 8.0 |
| V-to-I and bias | 2.0 | 9.6 | 8.4 |
| Pump and its amplifiers | 1.5 | 0.38 | 0.34 |
| Filter resistor | 1.0 | 0.78 | 0.63 |
| Divider and detector | 0.5 | 0.22 | 0.19 |
| Root sum of squares | 5.0 | 14.0 | 11.6 |

The ring is limited by thermal noise, not by flicker. Its ISF, from 40 kicks of 26 aC in one transient (band 15 at 0.364 V, ss), has a Gamma_rms of 0.63 and a Gamma_dc of 0.018 on a q_max of 2.2 fC, and the free-running ring gives -73.3 dBc/Hz at 1 MHz (stages -75.2, mirrors -77.8). The stages' flicker meets their white noise near 60 kHz, well inside the loop's 2.6 MHz, and the starving devices carry most of the noise. Each ring node holds only 2.2 fC, and the ring with its V-to-I draws about 0.29 mA at ss (0.27 mW at tt), a figure of merit near -152 dB against the -160 dB that the plan assumed. Longer devices would not help, but more charge a cycle would.

The V-to-I and bias share reaches itune by two paths. The two floor mirrors (Nfloor in naiad_ring and naiad_vi) copy the bias core's relative noise, and the channel noise of the pd_b driver reaches the gate of Noffs. Referred to vctrl at 1 MHz, the bias core gives about 140 nV/rtHz and the V-to-I's own devices about 90 nV/rtHz, against a Kvco of 1.76 GHz/V.

## Trade


The trade was tried on copies of naiad_ring_stage, naiad_ring and naiad_vi made by `benches/noise.py --ring-scale K`, run with the header and netlist of a `signoff sim` of the model bench at the corner. The fin count of every device that carries the ring's current is multiplied by K, so the current and the node charge grow together and the frequency holds. `--quiet-floors` also feeds the gates of both Nfloor devices and of Noffs through 1 Mohm and 2 pF (80 kHz). The table below gives those runs, each a whole estimate at its corner. Ring and V-to-I power is the rise of the oscillator deck's supply current over the scaled runs, divided by K - 1, times the supply.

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

## Attempt on the cells

K = 14 with the gate filters was then applied to naiad_ring_stage, naiad_ring and naiad_vi, with the ports unchanged: every device that carries the ring's current at 14 times its fins (the ring stage's Nstp, Ninp 168 fins, Ninn, Nstn 84, band capacitors 84 to 672, their switches 42 to 336; the ring's Ndiop 672, Nmirp 168, Ndion 84, Nfloor 56; the V-to-I's tuning pair 28, Noffs 98, Nfloor 56), and both floor gates and the offset gate fed through 1 Mohm and 2 pF. A 2 us filter alone would hold the tuning current for 10 to 15 us after power-down is released, so each filter resistor was shorted by a transmission gate while an RC timer ran, latched by a weak pmos once it tripped (a minimum-length latch device stopped the transient with a time step too small at the trip). In a scratch transient of the bias, V-to-I and ring mirrors, the tuning current came within 1 % of its final value 39 to 120 ns after pd fell, inside the 64-cycle bias wait.

The table below gives the runs made on those cells, each a `signoff sim` of signoff/naiad_step.toml. The model and loop runs also had a pump cell under trial in place of naiad_cp (note on the random pump mismatch), so their pump-dependent figures are not those of the design. The oscillator bench holds no pump.

| Run | Corner | Result |
|---|---|---|
| model bench | ss | jitter 3.67 ps (ring 3.26, V-to-I and bias 1.50, pump 0.32, filter 0.69, divider and detector 0.20), band 15 at 0.2225 V, 2.0 MHz narrow-gear bandwidth, relock 0.838 us |
| oscillator bench | ss | 1.584 to 4.333 GHz, overlap 50.4 %, Kvco/f 0.304 to 0.483 /V |
| oscillator bench | tt | 1.757 to 5.447 GHz, overlap 49.5 %, Kvco/f 0.384 to 0.542 /V (96 of 112 points within the bench's time, the other 16 run after it with the bench's functions) |
| oscillator bench | ff | failed: the operating point ran into NaN at 27 of 112 points, and at 39 with a 1 Gohm node shunt |
| loop bench | tt | 168 locked cycles, 2.20 ps static phase error, count and sign errors 0, 4.32 mW, model_error_pct 6.93 |

## Result

The cells were returned to their drawn sizes, because an oscillator bench that cannot find its operating point at ff fails the range rows that the design meets, and the loop and model benches were not run at ff or on the committed pump. The jitter row stays open at 14.0 ps with this record. The next step is to trace the ff operating point of the scaled ring, which fails at scattered bands and control voltages, before the change is taken again.
