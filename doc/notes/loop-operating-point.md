# Closed loop has no operating point

## Cause

The whole loop deck found no DC solution at tt: gmin and source stepping failed with singular matrices at the internal nodes of the band-bank capacitors, the divider's TSPC nodes float at DC, and the detector's latches are metastable there. A shunt of 1 Gohm on every node did not help.

## Fix

The loop starts from zero volts (uic) with initial values on the filter's two capacitor nodes (the preset control voltage), on the detector's two precharge nodes (reset state) and on the five ring nodes (alternating levels, so the ring starts at once). Shown by the loop bench at tt.

The runs no longer start from zero volts. They find an operating point with the settled bias, pump, filter and V-to-I and a snapshot of the clocked blocks held (doc/notes, whole PLL has no operating point at ss).
