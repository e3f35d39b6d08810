# Loop bench over its CPU budget

## Cause

The loop bench took 33 to 51 CPU-minutes a corner in a busy CI run, against the 20 that the plan allows and the 13 that the CI's length needs at ff. On this machine, under the load of other benches, the landed bench at tt took 2529 s of user time in 1406 s of wall time. The settling run took 951 s of analysis, the early and late runs 472 and 468 s, two pilots 193 and 188 s, and the oscillator points, settled starts, snapshots and pump curves the rest. Device evaluation sets every run's time (about 90 % of it), so the cost follows time points and Newton iterations.

The first pilot always missed 3.75 GHz by about 0.25 % and a second pilot was run. The oscillator deck ran its preset points at a 1 ps step limit and the whole PLL runs at 5 ps, and the ring's frequency moves with the step limit. At band 12, 0.3671 V (tt), the oscillator deck gave the following frequencies.

| Step limit | Frequency, GHz | Against 1 ps |
|---|---|---|
| 1 ps | 3.75001 | |
| 2 ps | 3.74890 | -0.030 % |
| 3 ps | 3.74714 | -0.077 % |
| 5 ps | 3.74064 | -0.25 % |

The pilot of the whole PLL at the same control voltage ran 0.24 % under the 1 ps curve, so the offset is the step limit's and not the loads'.

The transistor runs repeated the pilot's first 20 ns, the ratio load through n_req and n_ack, before their first counted cycle, about a third of each run.

## Attempts

The table below gives what was tried at tt on scratch copies of the landed bench's decks. None of these decks is committed.

| Change | Result | Taken |
|---|---|---|
| Preset points at the whole PLL's 5 ps limit | the oscillator deck stopped at band 0 with a time step too small on xvi.pd_b (loop bench, tt) | no |
| Settling run at a 7, 8, 10 or 20 ps limit | stopped at the first divided edge (2.0 ns) with a time step too small, naming ref_bar | no |
| The same from lock (reference moved onto the divided edges), 10 and 20 ps | stopped at 2.01 ns in the same way | no |
| 10 ps with method gear, gear at order 1, xmu 0.2, itl4 50, chgtol 1e-12, reltol 1e-4 or 1e-2, gmin 1e-10, rshunt 1e12, or KLU with vntol 10 uV and abstol 0.1 nA | stopped at 2.0 ns in the same way | no |
| 10 ps with an ideal PWL divided clock in place of the stand-in, with the pump held at code 0, or with the pump's switches on idle sources | stopped at 2.01 ns in the same way | no |
| Settling run at 5 ps with vntol 10 uV and abstol 0.1 nA | 1 % fewer iterations over 40 ns | no |
| Pilot at 5 ps with vntol 10 uV and abstol 0.1 nA | 6 % fewer iterations over 12 ns | no |
| Settling run without the reference probe chain, which only the pilot reads | 2 % fewer devices, but at ff the 4 ps run stopped at 58.27 ns with a time step too small on ref_bar (loop bench, ff) | no |

The stop above 5 ps comes with the detector's response to a divided edge, with or without the stand-in and the pump, so the settling run keeps its 5 ps limit (4 ps at ff). Its cause is still open. The same stop also comes at the corner's own limit, at some fits of the stand-in and not at others. At ff the landed bench's fit ran through at 4 ps, while the fit of the new preset (curve at 2 ps, one pilot) stopped at 110.26 ns with the probe chain in the deck and at 58.27 ns without it.

## Fix

The bench keeps at most pool_size() ngspice runs going (NAIAD_POOL, 2 in the CI run). The settling run, pilots, pump curves and transistor runs each hold a slot of the pool, where the settling run used to run beside the pilots. The other cuts are these:

- The band is found by bisection at vmid over the 16 bands, five points or fewer, since the bank's frequency rises with its code. The bracketing pair holds the band nearest in ratio, as a full search would choose it.
- Every preset and curve point runs at the oscillator deck's 2 ps limit. One more point at 1 ps at the preset gives the step offset, the share by which the ring runs slow, which grows as the square of the step limit. The first pilot starts where that offset puts the whole PLL at its own limit (-0.21 % at 5 ps, tt), so a second pilot is needed only when the first still misses by over 0.05 %.
- A curve point within 5 mV of one already measured is skipped (0.35 V beside vmid). The curve still runs from 0 V to vdd. The settling run at tt moved vctrl between 0.322 and 0.375 V.
- The settling run at ff takes a 3 ps limit, where 4 ps stopped twice with the new fit. At 3 ps it ran through its 700 ns with 235,571 time points, and its first 27 cycles agreed with the 4 ps run that stopped at 110 ns within 2.5 ps a cycle, with no trend.
- A settling run that still stops with a time step too small is run once more at a limit 1 ps smaller (2 ps at ff, 4 ps at tt and ss), and the bench prints the limit that ran (settling_step_ps) and the stopped run's cost (cpu_settling_stalled_s). A second stop, or any other failure, fails the bench.
- The pilot keeps every node voltage of its run (state.raw), and the early and late runs start from it 0.3 ns after its last divided edge, with n_req high and the detector holding that edge. They clear the detector, enable the pump and count ten cycles as before, so they skip the pilot's first 20 ns.

At tt the restarted early run (9,284 time points against 11,781) gave the same ten phase errors within 0.45 ps in the first cycle and 0.1 ps after it, the same count, power within 0.001 % and a final filter voltage within 2 uV of the landed bench's early run (scratch run of the restart deck from the landed pilot).

The settling run at tt followed the landed one within 0.25 ps on average through the fast gear and within 0.21 ps a cycle from cycle 100 on, with the same 169 locked cycles and a static phase error of 0.89 ps against 0.93 ps. Its tail holds plateaus with a hop of about 4.6 ps between them, and the static phase error depends on where the hop falls in the last 32 cycles. Without the probe chain the hop came nine cycles earlier and the same figure read 1.89 ps, while the plateaus agreed within 0.15 ps. At ff the settling run at 3 ps reads 3.73 ps, against 1.20 ps at 4 ps in the CI run of the landed bench and 3.7 ps in the whole transistor run at 3 ps (design review, R40), so the gap is not wider at either corner.

The table below gives the figures before and after. The landed bench at tt was run on this machine under the load of other benches, with its pool of 2 to 4 runs. The ff figures before are those of the CI run in the datasheet, Section 7. The new figures at tt and ff come from the new bench's runs, except for the settling runs and the tt late run, which were finished by hand from the bench's own decks after the tt bench hit its 30-minute limit under this load and the ff bench's settling run stopped at 4 ps. ss was not run.

| Figure | tt before | tt after | ff before (CI) | ff after |
|---|---|---|---|---|
| locked cycles, of 175 | 169 | 169 | 170 | 170 |
| static phase error, ps | 0.930 | 0.888 | 1.204 | 3.726 |
| decay constant, ns | 11.63 | 11.79 | 8.86 | 23.65 |
| model_error_pct | 5.424 | 5.117 | 5.73 | 5.577 |
| count errors | 0 | 0 | 0 | 0 |
| sign errors | 0 | 0 | 0 | 0 |
| phase gap first / last cycle, ps | 41.13 / 20.02 | 40.59 / 19.32 | 39.90 / 15.27 | 39.91 / 15.00 |
| vctrl gap, mV | 0.253 | 0.261 | 0.394 | 0.407 |
| power, mW | 4.2687 | 4.2688 | 6.28 | 6.281 |
| pilots | 2 | 1 | 2 | 1 |
| oscillator points | 26 | 14 | | 15 |
| time points, pilots | 9,256 | 4,628 | | 7,695 |
| time points, early / late | 11,781 / 11,789 | 9,284 / 9,292 | 19,530 / | 15,383 / 15,396 |
| time points, settling run | 142,124 | 142,122 | 177,123 | 235,571 |
| analysis s, pilots | 193 + 188 | 191 | 129 + 131 | 230 |
| analysis s, early / late | 472 / 468 | 351 / 266 | 367 / 368 | 540 / 485 |
| analysis s, settling run | 951 | 671 | 647 | 1123 |
| preset and curve, CPU s | | 184 | | 175 |

The analysis seconds moved by up to 40 % with the machine's load between runs of the same deck (two tt settling runs of 142,117 and 142,122 time points took 932 s and 671 s), so the time points are the firmer measure. The decay constant at ff is fitted from the overshoot peak to a slow tail. It is not a row, and the model follows the run within 5.6 %. The whole PLL runs 29 % fewer time points at tt and the oscillator deck 12 fewer points, but the settling run is untouched at tt and 33 % longer at ff. A corner therefore still takes well over 13 CPU-minutes: the settling run alone took 507 to 647 s in the CI run, and it cannot be made cheaper until the stop above the detector's step limit is understood.
