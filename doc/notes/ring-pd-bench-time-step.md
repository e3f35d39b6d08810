# Ring power-down bench stops at a 5 ps step at ff

## Cause

The ring_pd bench first took a 5 ps step limit, because it counts edges rather than timing them. It ran to its end at tt and ss, but at ff it stopped at 0.15 ns with a time step too small, naming pd, long before pd moves.

## Fix

The bench takes the oscillator deck's 2 ps limit. It then runs to its end at tt, ss and ff in 37 to 42 CPU-seconds.

Shown by the ring_pd bench at ff.
