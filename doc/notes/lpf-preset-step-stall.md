# Filter preset from vdd stalls the solver

## Cause

When the 224-fin preset gate opens with vctrl at vdd, C2 discharges into vmid through it in a few ps. With a 50 ps maximum step and the default chgtol of 1e-14 C the run stopped with "Timestep too small" at ss and ff, because the attofarad nodes of the bias and the kit drivers are not under step control.

## Fix

The lpf bench sets chgtol to 1e-18 C and caps the step at 20 ps. Any deck that presets the filter from a rail needs the same chgtol.

Shown by a preset run from vdd at ss and ff.
