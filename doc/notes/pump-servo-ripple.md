# Servo overloaded by the ripple on out

## Cause

The servo amplifier first compared replica_mid with out directly. In a relock-like train (fast gear, 1 ns up pulses every 4 ns into the filter stand-in) out swings by about 250 mV each cycle, replica_mid cannot follow through the Miller capacitor, and the amplifier drove source_bias toward a rail. The charge per cycle then settled 8 to 20% away from the value given by the static current curves, and with a smaller Miller capacitor it jumped between -5 and 155 fC from cycle to cycle. After a 0.4 V step on out the up current fell to nearly zero for 4 to 10 ns.

## Fix

The servo now reads out through a 20 ns filter (100 kohm, 200 fF), so it follows the mean control voltage and leaves the pulse ripple alone, with a 1 pF Miller capacitor and a 10 kohm zero resistor across the replica. The same train now delivers 82 fC a cycle against 80 fC from the static curves, source_bias moves by 11 mV, and the DC matching is unchanged.

Shown by a transient of the pump into the filter stand-in at tt, and by a 0.4 V step on out at ss and ff.
