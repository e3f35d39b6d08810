# Detector bench aborts with its own drivers at the default chgtol

## Cause

The tight chgtol of the detector bench was put down to the kit inverters that drove ref, fb and hold. With naiad_inv as the drivers and the default chgtol the run still stopped with a time step too small at node ref, at 9.1 ns, and at 1.0 ns once ref, fb and hold carried their wire load. Every node of the detector holds under 1e-16 C (0.15 fF of wire at 0.7 V), two orders under the default chgtol of 1e-14 C, so the step is never checked on them and grows too long at a clock edge.

## Fix

The bench keeps chgtol at 1e-18 C with the new drivers. The pulse widths agree with those of the kit drivers within 0.02 ps. The output buffer bench keeps the same setting for the same reason, although it ran at every corner without it.

Shown by the pfd bench at tt.
