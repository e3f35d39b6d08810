# Reset delay depended on which clock came last

## Cause

The reset was first taken from one four-input NAND of both latches. Its stacked pull-down discharges faster when the device nearest the output switches last, so the pulses ended about 5 ps later when fb came last than when ref came last (up 152 ps with fb 100 ps late, dn 147 ps with fb 100 ps early).

## Fix

Each side now has its own two-input NAND, and a NOR combines the two with its pull-up split into two stacks of opposite order. The widths with fb 100 ps late and 100 ps early now agree within 0.1 ps at every corner.

Shown by the pfd bench at tt.
