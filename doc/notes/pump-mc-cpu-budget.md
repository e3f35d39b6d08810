# Pump mismatch run over its CPU budget

## Cause

Each seed of the mismatch run ran the whole pump bench deck: an operating point, 21 DC sweeps of 17 points (up, down and idle for seven codes) and five more operating points. A seed took 25 s of CPU at tt and 42 s at ff, and the bench 647 s at tt (pump_mc bench, tt, signoff/naiad_step.toml, two ngspice runs at a time), against the 5 CPU-minutes a corner of the verification plan.

Nearly all of it goes to the first point of each sweep. Every DC analysis in ngspice starts again from zero volts, and from there Newton never converges in this deck. The sweep's own attempt and the direct operating-point attempt each fail after 100 iterations, and dynamic gmin stepping then takes about 300 more at tt and 650 at ff, against about 10 a point for the rest of the sweep at tt and 3 at ff (seed 1). A second operating point right after the first took the same 393 iterations. Loading the devices takes about 90 % of each iteration. Starting ngspice costs under 0.1 s a run, so several seeds in one run would save nothing.

A .nodeset of every node at the sweep's own first point lets Newton converge at once (54 iterations for the whole sweep). Node sets from another state, or only on the nodes that are the same in every state, left every sweep at about 650 iterations. Node sets are fixed for a whole ngspice run, so they cannot follow the 14 states of a seed.

## Fix

The seed runs leave out the idle sweep and the operating points after the code loop, which give no part of the mismatch. With nothing else changed, every code's curve of all 20 seeds came out bit for bit as before at tt. The seed runs also skip the direct attempt (noopiter), so gmin stepping starts at once. The table below gives the CPU time at each setting tried (runs outside signoff on a loaded machine, so the seconds are approximate).

| Setting | 20 seeds at tt, s | Seed 1 at ff, s | Printed figures at tt |
|---|---|---|---|
| whole deck (landed) | about 500 | 42 | |
| up and down sweeps only | 314 | 22.5 | all 20 the same, curves bit for bit |
| the same with noopiter (taken) | 260 | 20.7 | all 20 the same |
| the same with source stepping | 142 | 12.7 | 5 of 20 differ in the last digit |
| the same with both | 138 | 10.4 | 6 of 20 differ in the last digit |

Source stepping in place of gmin stepping (gminsteps=0) halves the time, and moved the worst mismatch of a seed by at most 9.0e-5 % at tt. It ran at tt and ss in 135 and 123 s, but at ff source stepping failed on the first point of a sweep in 7 of the 20 seeds, and the transient operating point that ngspice falls back on then stopped with a time step too small on pd in 5 of them (pump_mc bench, tt, ss and ff, signoff/naiad_step.toml). It was not kept.

With the cut deck and noopiter the bench took 280 s of CPU at tt, and printed every figure exactly as before: all 20 seeds, the median, the worst seed, code and control voltage (pump_mc bench, tt, signoff/naiad_step.toml). The worst mismatch of a seed moved by at most 5.3e-6 %, and a point of a curve by at most 2.9e-4 %.

The table below gives the bench at every corner after the change (pump_mc bench, signoff/naiad_step.toml). At ss and ff the landed bench was not rerun, and its worst figures of 53 and 75 % in the note on random up/down mismatch agree. It stays over the plan's 5 CPU-minutes at ff, where each sweep's gmin stepping takes about twice the iterations it takes at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct | 63.1626 | 53.1653 | 74.5081 |
| worst seed, code, vctrl | 18, 2, 0.150 V | 18, 2, 0.150 V | 18, 2, 0.150 V |
| mismatch_median_pct | 22.5805 | 20.6428 | 26.2842 |
| cpu_s | 280 | 245 | 372 |
