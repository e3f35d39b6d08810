# Settled bias collapses when a run starts with uic

## Cause

The oscillator runs first took the settled bias node voltages as initial conditions and skipped the operating point (uic). The devices' internal drain and source nodes cannot be given initial values and start at 0 V, so the first time point drew 6.5 mA from the bias outputs, the self-biased reference fell into its dead state and its start-up leg needed about 1.5 ns to bring it back. The bias outputs read 1e-7 of their value at the first counted edge (vco bench, ff).

## Fix

The runs no longer use uic. The bias nodes are held at their settled values while ngspice finds the operating point, then released, so every other node, internal ones included, starts consistent with them. The bias outputs then read within 0.02 % of their settled values at the first counted edge at every point (vco bench, tt).
