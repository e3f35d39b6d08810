# Oscillator operating point fails at ff

## Cause

With the bias nodes held at their settled values, the oscillator deck found no operating point at ff (-40 C, 0.735 V): gmin stepping, source stepping and the transient operating point all ended with NaN on every bias node, and only when the ring was in the deck. At tt the same deck converged.

## Fix

The deck sets rshunt to 10 Gohm, a path to ground on every node of 74 pA at 0.74 V, far under the devices' own leakage. The operating point then converged at ff, and band 0 at 0.15 V ran at 1.834 GHz as it did from the zero start. Shown by the vco bench at ff.
