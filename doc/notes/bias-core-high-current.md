# Bias core settled in a high-current state

## Cause

To double the core current the triode device was given two fins while the stack device kept one. The loop gain of the self-cascode then stayed above one at the intended point, and the core settled at 19 uA a branch with core_pgate at 0.21 V, where the weak-inversion pair no longer sets the current.

## Fix

The triode and stack devices keep equal fin counts. The current is set with their lengths and the pair ratio (1 to 8) instead.

Shown by a dc operating point of the core alone at tt.
