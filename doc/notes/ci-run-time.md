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

## Fix

None yet. The figure stands in signoff/pending (plan-ci-time).
