# Ratio loads placed after the next divided edge

## Cause

The logic bench stepped its div_clk source half a reference period at a time and took every edge of the step before the divider stand-in loaded the new ratio. Two random event runs (seeds 204 and 205, logic bench, signoff/naiad_step.toml, commit 56b578f) each counted one ratio load after the next edge, which was then placed at the old ratio. In both, a table counted while the ring ran at 45 % of its band table had taken band 15, and with the ring back at full speed band 15 ran at 5.05 GHz at vmid in the preset's settle. Divided by 8, that is one edge every 1.58 ns, so two edges fell inside one 2 ns step as the request of 9 or 10 went out. The logic was not at fault.

## Fix

The harness now runs a divided period shorter than the reference period in pieces of half of it, so each piece holds one edge at most, and a load reaches the source before it places the next edge. The check on late loads stays. Both seeds pass with no late load, and the logic bench shows 36 tests, 0 failures, 0 cycles of lock_in_band_change, 0 unknown outputs after reset and 300 sequence events at 123 CPU-s (commit d873851).
