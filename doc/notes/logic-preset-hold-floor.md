# Preset hold shortened by a register write

## Cause

PRESET_HOLD took any value written to it, so a write could end a band change's preset long before C1 reaches vmid through R1. The preset bench puts C1 within 1 mV of vmid only after the full 256 cycles, and only at tt and ff (0.49 and 0.013 mV). At ss it is still 3.53 mV there, and after 16 cycles it is 193 to 251 mV from vmid at every corner (preset bench, tt, ss and ff, signoff/naiad_step.toml, as recorded in the datasheet's preset figures).

## Fix

Writes below 255 are raised to 255, as FAST_HOLD raises 0 to 1, so the register reads 255 whatever is written. No shorter hold is shown within 1 mV at any corner. The gear_and_ratio_limits case of the logic bench writes 0, 16, 100 and 255 and reads 255 each time. The keep_window cases, which had shortened the hold to 16 cycles, now hold every band change's preset for 256 cycles, so they ran 2.7 times as long in simulated time and the bench's CPU rose by about 27 s (logic bench, signoff/naiad_step.toml).

C1 within 1 mV of vmid at ss would need about 327 cycles, extrapolated from the 16 and 256-cycle figures with a 226 ns time constant and not simulated, which the 8-bit register cannot hold.
