# Preset from the oscillator bench misses the loop's frequency

## Cause

The oscillator bench loads the ring with the divider's first 2/3 cell only, to keep its sweep short. In the loop deck, with the whole divider, the output buffer and the bias, the first divided periods at the oscillator bench's preset ran 7 to 10 % long, more than the rest of the band's span could make up.

## Fix

The loop bench takes the band and a first control voltage from the oscillator bench, then finds the control voltage again on the loop deck itself, with the pump at code 0 and ref_clk held low, by a secant search on the ring's frequency to within 0.5 mV. It moves to the next band when the answer leaves 0.15 to 0.55 V. Shown by the loop bench at tt.

The oscillator bench now carries the whole load of the ring (output buffer into 20 fF and the divider's first cell) and starts from the settled bias, so the loop bench takes its band and control voltage from the same deck and checks them on the whole PLL in a pilot run instead (doc/notes, loop preset measured while the bias wakes up).
