# Switched-off band capacitors drift the ring's frequency

## Cause

A band capacitor whose switch is off was left with its bottom plate floating. Once the oscillator runs started from the settled bias, band 15 at 0.55 V (every capacitor off) showed its period falling from 149 ps to 145.7 ps over the first 3 ns at tt, a 2 % drift, while band 0 (every capacitor on) held within 0.01 %. The floating plates charge through the switches' leakage and the gate coupling over microseconds, so every frequency taken in a few nanoseconds depended on when it was taken.

## Fix

Each switch has a one-fin pmos beside it that parks the plate at vdd while the switch is off (naiad_ring_stage). The drift of band 15 at 0.55 V fell to 0.03 % between its first and last counted periods (vco bench, tt). The parked plate leaves the gate's overlap capacitance on the ring node, so the highest band at 0.55 V fell from 6.88 GHz to 5.14 GHz at tt and the bands' spans and overlaps changed. The new figures are in the datasheet.
