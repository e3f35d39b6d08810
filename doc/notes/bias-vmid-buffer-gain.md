# vmid buffer too soft for the filter preset

## Cause

The first vmid buffer had a one-fin load against a 26-fin output pmos and a tail that sat at 90 mV at the slow corner. During the preset its gate node pinned at the limit of the first stage, and vmid sagged 16 mV under the 40 uA that the filter resistor draws. Its output resistance was 111 ohm at dc, so vctrl came within 5 mV of the idle vmid only after 59 ns at ss.

## Fix

The input pair grew to eight slvt fins so that the tail stays saturated, the loads were matched in current density to a 60-fin output stage, and the tail was raised to twelve units. The output resistance is now 38 ohm at ss, and vctrl stays within 5 mV of the idle vmid from 4 ns after the preset at every corner.

Shown by the filter preset (lpf bench setup) at ss, from vss and from vdd.
