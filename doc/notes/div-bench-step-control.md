# Divider bench stopped with its step at the limit

## Cause

With a 3 ps step limit and the default chgtol, the divider bench at tt stopped at 9.46 ns with "timestep too small" on the clock driver's output clkb. The step had stayed at its 3 ps limit while the acknowledge flop's slave node fell 0.45 V within 15 ps. The divider's nodes hold about 0.2 fC, far under the default chgtol of 1e-14 C, so the truncation error never shortened the step across their edges. Wire load on the bench's own nets let tt finish with a 5 ps limit, but ff then stopped at 0.58 ns, again naming clkb. There the first 2/3 cell's output fell 0.7 V over two 5 ps steps and the second cell's modulus output undershot to -0.12 V before Newton failed. In both stops clkb itself was quiet, so the named node was not the one that moved.

## Fix

The bench sets chgtol to 1e-16, which brings those edges under step control, and keeps the wire load on its own nets. Both runs now finish at tt, ss and ff. At tt the figures agree with those of a 1 ps step within 0.2 % in power and 5 ps in n_ack delay, for 10 % more time points than the default chgtol.
