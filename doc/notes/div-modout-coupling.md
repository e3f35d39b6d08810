# Divide-by-8 failed through coupling from modout

## Cause

The count flop's pull-down through the ratio bit had modout on top of the stack, next to the input-stage node. With p low that node floats during the high half of fin, and the full swing of modout, which overshoots from -0.2 V to 0.9 V on its dynamic output, coupled through the gate-drain capacitance and lifted it by about 0.27 V. The middle stage then partly discharged and the count flop toggled twice, so N = 8 gave ratios near 5.3 at tt.

## Fix

The ratio bit is now on top of the stack and modout at the foot. With p low the top device is off and isolates the node, and with p high the coupling is in the direction the node is about to be driven. Every ratio from 8 to 15 divided correctly afterwards at ss and ff, 6 GHz, and at ss down to 1 GHz.

Shown by a transient of the three-cell chain alone at tt, N = 8, 3.75 GHz.
