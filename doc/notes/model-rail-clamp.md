# Model control voltage past the supply

## Cause

In the band_drift case of the logic bench the ring slows by 14 % in a held band. The model's pump gave its full current at any control voltage, so vctrl kept rising past vdd, to 1.34 V, while the band's frequency stayed at its value at vdd. The loop model then ran 1.5 % slow with the lock flag still high from before, and the case read lock before the logic had seen the loss.

## Fix

The pump model gives no current that would push vctrl beyond the ends of its table (0 V and vdd), and the large-signal loop clips vctrl to them. The drift case now reads lock only once it holds for two whole windows, allowing for a loss of lock and a new band table after the drift. With the tt table it loses lock once with vctrl at vdd, and the new table moves the loop from band 9 to band 11 at 0.39 V (logic bench).
