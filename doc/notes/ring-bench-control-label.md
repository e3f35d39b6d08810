# Ring bench read band 0 at the wrong control voltage

## Cause

The ring bench's first run, for band 0, took vctrl from the source's value of 0.35 V, while its figure was named for 0.15 V (f_b00_v015_ghz). The datasheet gave it as band 0 at 0.35 V, which was what had been run.

## Fix

The control source starts at 0.15 V, so band 0 is run at 0.15 and 0.55 V as its figures are named.
