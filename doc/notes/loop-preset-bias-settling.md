# Loop preset measured while the bias wakes up

## Cause

The loop bench finds its preset control voltage on the loop deck with the pump off, timing the ring from 4 to 8 ns after the zero start. naiad_bias needs about 43 ns after wake-up to bring its outputs to 90 % (bias bench, tt), so the ring was timed on a tuning current that was still rising. In the closed run at tt the preset was 0.350 V, but vctrl fell to about 0.27 V within 60 ns, the phase error reached -900 ps, and after the 64 fast-gear cycles it was still -130 ps.

## Fix

Every oscillator and loop run now starts from the settled operating point of the bias, pump, filter and V-to-I, found in a 600 ns run of those blocks alone and held while ngspice finds the run's own operating point (benches/settle.py). The oscillator bench prints the bias outputs at the first counted edge, within 0.3 % of their settled values at tt, ss and ff. The preset is found again on the whole PLL: at tt its pilot ran 0.21 % slow at the oscillator bench's 0.2863 V, and 0.018 % fast at 0.2909 V. Shown by the vco bench and the loop bench at tt.
