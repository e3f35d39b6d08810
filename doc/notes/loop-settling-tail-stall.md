# Settling tail stalled at tt

## Cause

The settling run's narrow-gear tail restarts from the head's state at a longer step limit. At tt it ran at 20 ps, which the settling decks of the ring before its junction-area redesign ran through. In the CI run of 419375d, on the redesigned ring, the tail at 20 ps stopped 190 ns in with a time step too small on ref_bar. The bench fell back to 12 ps and printed every figure (static phase error 2.630 ps, drift 0.001 ps, stop 1,230 ns), but signoff voids a run whose command printed an ngspice error, so every loop row at tt gave no value.

## Fix

The tail at tt takes 16 ps. On that run's own tail deck, run again outside sign-off at 14, 16 and 18 ps, every step limit ran through to 1,230 ns, and the settled figure read 2.640, 2.636 and 2.638 ps against 2.630 ps at 12 ps, every cycle within 0.07 ps. The tail at 16 ps took 0.487 CPU-s a ns with three such runs side by side, so the cap at tt is 1,370 ns by the rule in benches/loop.py.
