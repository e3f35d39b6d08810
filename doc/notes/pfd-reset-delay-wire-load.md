# Reset delay left its window with doubled wire load

## Cause

The delay line first used one-fin inverters, whose load was mostly the 0.15 fF wire capacitor on each net. Doubling the wire load raised the in-phase pulse width at tt from 42 ps to 56 ps, outside the 30 to 50 ps window.

## Fix

The delay line now has two stages of two-fin inverters at twice the minimum length, so gate capacitance sets most of the delay. The in-phase width at tt is 37 ps with the normal wire load and 48 ps with it doubled.

Shown by the pfd bench at tt with wires set to x2.
