# Divider bench found no operating point

## Cause

The TSPC cells hold their state on nodes that no device drives while the clock is in one phase, so the DC problem has no unique solution. gmin stepping, source stepping and the transient operating point all failed (div bench, tt). A 1 Gohm shunt on every node (rshunt = 1e9) gives a solution, and 1e12 does not.

## Fix

The bench starts every transient from zero volts with uic and measures only after the fourth retimer edge that follows the first request, when the held ratio has surely been loaded. A deck that contains naiad_div, the closed loop included, needs uic or a node shunt of 1 Gohm or less.
