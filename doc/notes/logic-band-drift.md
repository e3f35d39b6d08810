# Ring drift over temperature

## Cause

The ring bench at the tt process shows band 7 slowing by 14 % from -40 to 100 C, more than the 11 % half span of a band can absorb above its centre. The logic cannot see vctrl, so it only learns of the drift when the loop stops following it.

## Fix

A loss of lock starts a new band table when CONTROL bit 0 is set (the reset value), and the band choice charges the drift reserve to bands centred below the target. In the band_drift cases of the logic bench (tt table scaled down by 1 % every 100 reference cycles to 86 %, N = 12, signoff/naiad_step.toml), the reserve picks band 10 and the loop holds lock through the whole drift, but vctrl peaks at 0.647 V, past the 0.55 V to which the pump is benched. With the reserve set to 0, band 9 is chosen, the loop loses lock, and the new table moves it to band 12 with vctrl at 0.297 V. A drift that the loop follows beyond the matched range therefore remains, and needs either a wider band span or a vctrl monitor.

With the ring scaled by 14, the tt table puts band 9 0.25 % below the target for N = 12, and both cases take it, since band 10 sits 6.4 % above and the reserve does not outweigh that. The loop follows the drift until vctrl reaches vdd, loses lock once, and the new table moves it to band 11 at 0.39 V, with and without the reserve (logic bench in the CI run, signoff/naiad_step.toml). The model's pump now gives no current past the rails (note on the model's control voltage past the supply), so the loop can no longer follow the drift beyond vdd.
