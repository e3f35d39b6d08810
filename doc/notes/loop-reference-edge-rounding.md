# Reference edges rounded past a microsecond

## Cause

The loop bench writes the reference as a PWL source, and its times were written with seven significant digits. Under 1 us that is a 0.1 ps grid, but from 1 us on it is a 1 ps grid, so every reference edge after 1 us moved by the same rounding, up to 0.5 ps, and the loop saw a step of reference phase there. In the settling run at ss to 1,500 ns (band 15, the loop bench's settling deck of this design just before 663c7e2, run outside sign-off at 12 ps), the reference period that crossed 1 us read 395.6 fs long, and the phase error moved by 0.4 ps in one cycle and took about 30 cycles to recover. The same run restarted from its state at 291 ns, with its tail also at 12 ps, met the step 1 us into its own time instead, so the two records differed by up to 0.48 ps over cycles 250 to 340, and their drifts read 0.029 and 0.161 ps. Every settling run with a stop past 1 us (1,200 ns at ss before) carried this step.

## Fix

The reference's PWL times are written to the femtosecond. On the decks of 663c7e2 at ss the single run and the run restarted at 291 ns with its tail at 24 ps then agree within 0.055 ps in every cycle, and their drifts read 0.010 and 0.001 ps.
