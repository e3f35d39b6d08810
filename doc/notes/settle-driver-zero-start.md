# Operating-point run stops at its drivers

## Cause

The short run that settles the bias, pump and filter starts from zero volts. With its supplies on from the first instant, it stopped with a time step too small at the output of a reference driver (ref_bar), at the first time point and again at 0.29 ns after the supplies were ramped. rshunt and a smaller chgtol moved the stop to another driver node.

## Fix

The run ramps its supplies over 1 ns and uses a reltol of 1e-4, which ran it to its end. Only this run needs the tighter reltol: its result is a set of settled node voltages, and it costs about a second. Shown by the loop bench's settling run at tt.

At ff the same run later stopped at 27 ns on the bias cell's pd_b, during the bias wake-up, with a time step too small. reltol of 1e-5, trtol of 1 and method gear did not help, and chgtol of 1e-18 ran it to its end, so the run now sets both. The operating-point runs also hold their codes from ideal sources and leave the reference's drivers out, since only the bias, pump, filter and V-to-I are taken from them. Shown by the loop bench's pilot at ff.
