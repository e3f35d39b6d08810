# Model bench over its CPU budget

## Cause

The model bench took 19 and 21 CPU-minutes at tt and ff in a CI run, and at ss, where it also runs the jitter estimate, it did not finish within its 30 minutes. A reference run at ss (four ngspice runs at once on a loaded machine) was stopped at 30 minutes with 1380 s of CPU spent and the ISF transient at 36.8 ns of its 67.5 ns. The V-to-I fault reruns this bench at ss after every other bench, so its whole time adds to the CI run.

Nearly all of the time went into oscillator decks, which hold about 200 BSIM-CMG devices and spend most of their analysis time in device evaluation. The table below gives the runs of the reference and their cost at ss.

| Runs | Count | Cost a run |
|---|---|---|
| Oscillator points, 16 bands at vmid and 63 points of 9 whole curves | 79 | about 4 s of operating point (1,300 Newton iterations of gmin stepping) and 1,000 to 2,500 time points at the 2 ps limit, 12 to 20 s in all |
| ISF transient, 40 kicks 6 cycles apart at 200 steps a cycle | 1 | about 51,000 time points, about 360 s |
| Detector (10 ns) and divider (14 ns) transients | 2 | about 27 s and 58 s |
| Pump DC sweeps, 7 codes | 1 | 5 to 10 s |

## Fix

The model needs every band's frequency at vmid for the band search, the lock point and local Kvco/f of each ratio from 8 to 15 in its picked band, and one whole curve from 0 V to vdd for the relock. It now measures exactly these, in transients that step vctrl within a band. After a step of up to 0.67 V the ring's frequency, counted over a pair of periods from 0.3 ns after the step, agreed with a point run from its own operating point within 1e-4 (band 9, ss). Steps of the band code cannot be used in the same way, because the switched capacitors' plates take nanoseconds to settle: band 0 still ran 9 % fast 1.1 ns after a switch from band 15.

| Part | Before | Now | What it keeps |
|---|---|---|---|
| Centre frequencies | 16 points, 5 counted edges | 16 runs, one pair of periods each, window bounded by the band above | every band for the band search, as the logic counts them all |
| Lock points | 7-point curves of every picked band, gain over the 0.1 V segment holding the lock point | two levels 20 mV either side of each lock point, from a guess scaled from the relock band's curve, moved until they hold it | the local gain at the lock point, now over 40 mV |
| Relock | 7-point curves of every band within 15 % of the pair | the same curve of the band nearest the pair first, and the next nearest only while no band holds both inside 0.15 to 0.55 V | the same band choice and the curve from 0 V to vdd |
| Operating points | gmin stepping, about 1,300 iterations | source stepping, 173 iterations, and gmin stepping where that fails | the same solution; frequencies moved under 4e-6 in an earlier trial (doc/notes, CI run over its 30 minutes) |
| Pump | codes 1 to 7 | codes 1 to 4 | every code the logic can drive |
| Detector | pulses at 5 and 9 ns counted | the pulse at 5 ns, stop at 6 ns | the two pulses agreed within 0.01 ps at ss |
| Divider | stop at 14 ns | stop at 9.5 ns | the two divided edges after 3 ns |
| Noise lock point | its own settle and two gain points | the settled start and the N = 15 lock point of the model | the same lock point (band 15, 0.2225 V at ss) |
| ISF | 40 kicks 6 cycles apart, 2 skipped, 200 steps a cycle, first kick at 3 ns | 40 kicks 3 cycles apart, 1 skipped, 100 steps a cycle, first kick at 2 ns | 20 phases with both signs |

The review's R10 figure is printed here: kvco_min_full, the least local Kvco/f from 0 V to vdd over the bands with whole curves, with kvco_min and kvco_max over 0.15 to 0.55 V of those bands. The gains at the lock points are printed as kvco_lock_min and kvco_lock_max.

The jitter estimate was run at the same lock point with the ISF settings before and after (ss). The table below compares them.

| Figure | 40 kicks 6 apart, 200 steps a cycle | 40 kicks 3 apart, 100 steps a cycle |
|---|---|---|
| Jitter (ps) | 3.721 | 3.820 |
| Ring (ps, share) | 3.294, 78.4 % | 3.405, 79.5 % |
| V-to-I and bias (ps, share) | 1.523, 16.7 % | 1.523, 15.9 % |
| Pump (ps, share) | 0.393, 1.1 % | 0.393, 1.1 % |
| Filter (ps, share) | 0.696, 3.5 % | 0.696, 3.3 % |
| Divider and detector (ps, share) | 0.197, 0.3 % | 0.195, 0.3 % |
| Gamma_rms | 0.622 | 0.629 |
| Opposite kicks' largest gap | 2.8 % | 6.2 % |
| Generator points rejected | 7 | 0 |
| CPU of the noise runs (s) | 376 | 102 to 117 |

Cut from the same 200-step waveform, one skipped cycle and two fitted edges gave Gamma_rms within 0.03 % of the whole fit. Taken with the same bias points, the 100-step ISF raised the ring stages' noise at 1 MHz by 0.1 dB. The rest of the ring's 3 % comes from the bias points. The kit's BSIM-CMG gives a glitching series-resistance generator at a few of them, which the estimate rejects, and with the 200-step waveform a 0.09 % change of the period that places the points turned 7 rejected points into none and raised the stages' noise by 0.3 dB. Both estimates therefore lie within that spread.

The bench takes 360 s of CPU at ss on one core, within the 8 minutes that the V-to-I fault's rerun allows. That run met a load of about 3 on the machine. Its CPU time grows with the load: the same ISF deck took 97 s there and 121 s beside 6 to 16 other processes, and earlier versions of these cuts took 463 to 467 s of CPU under that load. With tests/faults/vi_floor_bypass.patch applied to a copy of the project, the bench at ss gave 6.61 ps (V-to-I and bias 5.61 ps, 71.9 %) in 380 s, so the fault still fails the jitter row. The table below gives the bench's figures at the corners (signoff sim, one corner at a time). The jitter estimate runs at ss alone, as its row is judged there.

| Figure | tt | ss | ff |
|---|---|---|---|
| fast-gear margin, worst (deg) | 66.20 | 67.75 | 65.53 |
| fast-gear bandwidth, highest (MHz) | 11.463 | 8.650 | 13.567 |
| narrow-gear margin, worst (deg) | 62.63 | 65.09 | 59.62 |
| kvco_min_full (/V) | 0.313 | 0.312 | 0.304 |
| relock 12 to 13 (us) | 0.658 | 0.834 | 0.486 |
| jitter (ps) | not run | 3.82 | not run |
| CPU (s) | 321 | 360 | 354 |

Against the CI run in the naiad-step datasheet, Section 8 (fast-gear margin 66.30 / 67.67 / 65.68 deg, highest bandwidth 11.37 / 8.71 / 13.38 MHz, narrow-gear margin 62.63 / 64.57 / 60.15 deg at tt / ss / ff), the margins moved by up to 0.53 deg and the bandwidths by up to 3.4 %, because the gain is now taken over 40 mV around each lock point instead of over the 0.1 V segment that holds it. At ss the worst fast-gear ratio moved from 14 to 9 with it. The relock times are unchanged (0.658, 0.834 and 0.486 us).
