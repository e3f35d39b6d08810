# Loop preset measured while the bias wakes up

## Cause

The loop bench finds its preset control voltage on the loop deck with the pump off, timing the ring from 4 to 8 ns after the zero start. naiad_bias needs about 43 ns after wake-up to bring its outputs to 90 % (bias bench, tt), so the ring was timed on a tuning current that was still rising. In the closed run at tt the preset was 0.350 V, but vctrl fell to about 0.27 V within 60 ns, the phase error reached -900 ps, and after the 64 fast-gear cycles it was still -130 ps.

## Fix

Not made yet. The ring must be timed once the bias has settled (after about 100 ns), or the bias nodes must be started at their operating values, and the preset search repeated. The row lock_typical stays pending until then. Shown by the loop bench at tt (closed run, stopped at 281.7 ns).
