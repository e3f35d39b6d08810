# Loop and spur benches locked in a band the logic does not pick

## Cause

The loop bench's preset, the spur bench and the jitter estimate's own lock point took the band whose frequency at vmid lay nearest the target, found by bisection on the point deck. The sequencer instead counts every band at vmid, charges the drift reserve to bands counted below the target and takes the least weight. At ss, before junction areas, the loop bench's runs gave band 14 at 3.594 GHz and band 15 at 3.920 GHz. Band 14 lies nearer 3.75 GHz in ratio, but counted at N = 15 it reads 61 against band 15's 66, and the reserve makes band 15 the sequencer's choice. Every ss figure of the loop and spur benches therefore described band 14 at 0.4265 V, a lock point the PLL never uses (design review R45). The model bench already used the sequencer's rule, so the jitter row was estimated in band 15.

The reserve was charged only below the target, so a band counted well above it won and locked low in its curve, where a cooling ring takes vctrl out of the window (design review R55).

## Fix

The model bench's measurement of every band at vmid (one stepped-level run a band, in chains of the bench's pool) and the band search's rule on its counts now live in benches/common.py. The loop, spur and jitter benches take their band by model.bands.choose_band on those counts at N = 15, print it (preset_band, band) beside sequencer_band, the band that the model bench's routine takes from the same table, and stop with an error when the two differ. The control voltage and gain are still found on the point deck alone, vmid included, because the stepped-level deck counts its frequencies over a different window.

The band choice now charges the reserve to a band counted more than the reserve above the target as well, in naiad_sequencer.sv (scan_far) and in model.bands. A band exactly 3 counts above is not charged.

With junction areas in (commit f21c01a and later, NAIAD_POOL=2, signoff/naiad_step.toml) band 15 at ss reads 3.613 GHz at vmid (0.3313 V), below the target, and the nearest band and the sequencer's agree at every corner. The table below gives the band at N = 15 from the spur bench (f21c01a at ss, 657db5f at tt and ff) and the loop bench's preset at ss (657db5f, stopped after its preset).

| Corner | Band (count at vmid) | Band below (count) | Lock point | Spur | Bench CPU |
|---|---|---|---|---|---|
| tt | 13 (65) | 12 (60) | 0.3057 V | -91.25 dBc | 94 s |
| ss | 15 (61) | 14 (57) | 0.4143 V, loop preset 0.4141 V | -82.85 dBc | 106 s, loop preset 133 s |
| ff | 11 (66) | 10 (61) | 0.3055 V | -82.84 dBc | 121 s |

Measuring all 16 bands costs the spur bench 46 to 58 CPU-seconds up to its band choice, oscillator start included, so no bench measures a subset.

On the band tables in tests/cases the keep_window cases of the logic bench (f21c01a) took the same band as model.bands from the logic's own counts at every N from 8 to 15, and those bands lock between 0.238 and 0.396 V at tt, 0.223 and 0.423 V at ss and 0.248 and 0.393 V at ff. At ss and N = 15 band 15 counts 67 or 68 with the reference's phase, and the new charge takes band 14 (0.423 V) at 68 where band 15 (0.221 V) is taken at 67. Counted either way, with vmid 5 mV either side, every chosen band locks between 0.209 and 0.423 V.
