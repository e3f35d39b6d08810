# Detector bench finds no operating point

## Cause

With ref, fb and hold low, the NAND core has a metastable DC solution near mid-rail. The first runs started there, and with a maximum step above 1 ps they aborted within 0.1 ns. With hold asserted from the start the solution is unique, but at ff and -40 C the operating-point search still diverged to NaN on every node after gmin and source stepping had failed.

## Fix

Hold is asserted for the first 0.3 ns and the transient starts from zero volts (uic), so no operating point is solved. A deck that contains the detector, the closed loop included, should start it under hold in the same way.

Shown by the pfd bench at ff.
