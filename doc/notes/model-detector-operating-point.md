# Detector run found no operating point at ff

## Cause

The model bench's detector run drives naiad_pfd into the pump's inputs, with naiad_bias feeding the pump. At ff the operating point met a singular matrix on the detector's stacked nodes (xpfd.up_pre, xpfd.dn_pre and the pull-up stacks under them), and gmin stepping, source stepping and the transient operating point all failed, although hold was high and set every latch.

## Fix

The run sets rshunt to 10 Gohm, as the oscillator deck does, which gives the stacked nodes a path at DC. The operating point then converged, and the in-phase pulses read 29.0 ps at ff. Shown by the model bench's detector run at ff.
