# V-to-I gain moved with the corner when its offset came from the bias

## Cause
The constant part of the tuning current was a mirror of the 20 uA reference, while the slope came from the gm of the tuning devices. At the slow corner the gm fell and at the fast corner it rose, so Kvco/f of the current ran from 0.29 to 0.44 /V at ss and from 0.75 to 1.1 /V at ff.

## Fix
Most of the offset now comes from an NMOS with its gate at vdd, of the same type and length as the rising tuning device, so the offset and the slope move together. The reference keeps a one-fin share. The current's Kvco/f then stays between 0.45 and 0.76 /V at all three corners (DC sweep of naiad_vi into a 48-fin diode, tt, ss and ff).
