# Oscillator bench stops at ff during the bias start

## Cause

Every oscillator run starts from zero volts (uic) with naiad_bias in the deck. At ff (-40 C, 0.735 V) the first band point stopped at 1.37 ns with a time step too small at the bias cell's power-down inverter, a node whose charge lies under the default chgtol, so the step grew past what Newton could follow while the reference started.

## Fix

The bench sets chgtol to 1e-18, which brings those nodes under step control. At 1e-16 one point passed and another, in the loop bench's band scan, still stopped at 0.16 ns. At 1e-18 that point ran to its end with 3553 time points, 15 % more than at 1e-16. Shown by the vco bench and the loop bench's band scan at ff.
