# Dummy node off by several millivolts at the range ends

## Cause

The amplifier first had single l=42n mirrors, which gave it a gain of about 40 as a follower. The dummy node then sat up to 5.6 mV (tt), 7.1 mV (ss) and 5.7 mV (ff) away from out at the ends of the 0.15 to 0.55 V range. Every pulse shares this offset across the switch node capacitance (about 14 fF over all branches), and a locked pulse train at 0.15 V put 80 aC a cycle into the filter, which is 4 ps of narrow-gear current.

## Fix

The mirrors and output devices are now stacks of two l=42n devices with four times the fins, and the input pairs have twice the fins. This raises the gain while keeping the output within reach of both rails at 0.665 V. The worst dummy error is 2.2 mV (tt), 1.9 mV (ss) and 2.5 mV (ff), and the locked train at 0.15 V leaves 7 aC a cycle (0.3 ps).

Shown by the pump bench at tt, ss and ff, and by a locked pulse train at tt.
