# Jitter case failed at zero skew

## Cause

Every cocotb test started its reference clock at the time the previous test ended, which was not always a multiple of 4 ns. The direct div_clk source places its edges on multiples of the period, so in one run the case named zero skew drove div_clk 2 ns from the rising reference edge, right at the falling edge that captures the Gray count. With 30 ps rms of jitter the windows then read 255 and 257 and lock never asserted (jitter_skew case, logic bench, signoff/naiad_step.toml).

## Fix

The bench waits for the next multiple of the reference period before it starts the clock, so both the model and the direct source share its edges. The capture edge is half a period from the locked divided edge, and the swept skew of -1.5 to 1.5 ns keeps the edges at least 0.5 ns from it. Each skew then locks after exactly four windows.
