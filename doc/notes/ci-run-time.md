# CI run over its 30 minutes

## Cause

With the ring and V-to-I at 14 times their first current, the CI run took 39.1 minutes on the eight cores (.ci/run on a clean clone): 33.9 for the rows and 5.1 for the planted faults, against the 30 that the plan aims at and 29.9 for the first-cut ring. The runs are CPU-bound. The oscillator bench's 112 points ran 22 to 25 minutes beside the model and loop benches, the divider bench started only after them, and the V-to-I fault reruns the model bench at ss, about 5 minutes on its own.

Each oscillator point is an operating point followed by a transient at a 2 ps step limit. On two points of band 5 at ss, with the bias and wake nodes held, the operating point took about 1,400 Newton iterations a point by dynamic gmin stepping, about 19 % of the point's iterations, and the transient took about 3.2 iterations a time point, at the step limit almost everywhere.

## Attempts

The table below gives what was tried, on scratch decks cut from the benches' own runs (vco and model benches) unless it says otherwise.

| Change | Result | Taken |
|---|---|---|
| The divider's three runs side by side, four ngspice runs in the model bench | in the CI run above | yes |
| Oscillator step limit 4 ps | frequency within 0.03 % at ss, 18 % less time, but at ff the transient stopped at 0.23 to 0.27 ns with a time step too small on xvi.pd_b and xbias.pd_b | no |
| Operating point without gmin stepping (gminsteps=0) | same frequencies within 4e-6, operating point about 170 iterations a point at ss, but only 3 % less time on six points at ff, and no fallback if source stepping fails | no |

A later clean-clone run of the same design ended with four benches stopped at their 30-minute limit (the vco bench at every corner and the model bench at ss). Every bench had started at once and each started two to five ngspice runs of its own, so about 20 processes shared the eight cores, and the run used 420 CPU-minutes of user time.

## Fix

The benches now share their code through benches/common.py, and each keeps NAIAD_POOL ngspice runs going at once. make test gives signoff the machine's cores over that pool as its -j (4 benches of 2 runs on 8 cores, 2 benches of 1 run on 2 cores), so about one ngspice run goes a core. Every command bench prints cpu_s, and the loop bench one figure a run. The benches were cut where their time bought no figure, each kept to what its rows, the review's findings and the planted faults need (doc/notes: oscillator bench over its CPU share, model bench over its CPU budget, loop bench over its CPU budget, divider bench ran past its time limit at ss, spur bench's ripple followed the time step, pump mismatch run over its CPU budget).

A clean-clone run after the cuts took 38.8 minutes on the eight cores, 32.3 for the rows and 5.8 for the faults. Every bench but the loop had finished about 30 minutes in. The loop bench at ff set the run's length: it starts once the oscillator and model benches have freed a slot, and its preset, pilot and 700 ns settling run at a 3 ps step limit follow one another. In the next clean-clone run, on a machine about a third slower, that settling run would have carried the bench past its 30 minutes, and the run was stopped (doc/notes, settling run not converged in its time step).

With the settling run at a 10 ps limit, chgtol 1e-16 and trtol 1, a clean-clone run took 31.7 minutes: 0.4 for pytest, 27.6 for the rows and 3.6 for the faults, 160 CPU-minutes of user time, a load average of about 5 and at most 8 (two ngspice runs outside CI shared its first six minutes). The loop bench at ff started about 8 minutes in and ran 19.6 minutes, and it still ends the rows, so plan-ci-time stays in signoff/pending. The next saving is in that bench's chain, or in starting it sooner. Both were taken up next (doc/notes, CI run held by the loop bench's chain at ff).
