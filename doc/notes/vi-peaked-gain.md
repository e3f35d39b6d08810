# Peaked gain of the complementary V-to-I

## Cause
With super-low-threshold tuning devices the NMOS turns on near 0.25 V while the PMOS still conducts up to about 0.45 V, so both add their gm in the middle of the range. Kvco/f of the current peaked at 0.75 /V at 0.35 V and fell to 0.39 /V at 0.55 V (DC sweep of naiad_vi into the ring's diode, tt).

## Fix
Both tuning devices are low-threshold (nmos_lvt, pmos_lvt) with two fins, which narrows the region where both conduct. The ring's tuning diode was raised to 48 fins so that itune sits near 0.35 V and the NMOS stays out of triode up to 0.55 V.
