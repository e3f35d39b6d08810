# Device-referred current lost in threshold mismatch

## Cause

The first core used one- and two-fin devices around a delta Vgs of about 70 mV. With 20 mV of threshold sigma for one fin, a single sigma on the pair diode moved ibias_ring by 69% and on a core load by 52%, and eight seeds of the mismatch switch gave ibias_ring from 2.4 to 65 uA at tt. The vmid buffer sink and every tail follow the core, so the buffer power swung with it.

## Fix

Every core device is now wide and long (pair 64 and 512 fins, loads, stack and triode 32 fins at 336 to 504 nm), the branch current was raised to about 10 uA, and the outputs mirror about two branches. One sigma on any device now moves ibias_ring by at most 10%, and the root sum over the core is about 18%. The resistor-referred mirrors were lengthened in the same way, which brings ibias_cp to about 7% for the sum of its devices.

Shown by the bias operating point at tt with mm = 1 over seeds 1 to 8.
