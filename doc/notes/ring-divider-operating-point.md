# Full divider as the ring load stalled the band sweep

## Cause
With the whole naiad_div on the ring output, ngspice could not find the operating point of the oscillator deck (gmin and source stepping both failed). Started with uic instead, each point took about a minute because of the divider's kit flops, which puts the 128-point sweep near an hour (vco bench, tt).

## Fix
The vco bench places only the first 2/3 cell (naiad_div23), which is the divider's whole load on the ring output, and starts every transient from zero with uic, skipping the first 1.5 ns before counting edges.
