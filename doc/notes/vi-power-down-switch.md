# V-to-I power-down switch in the tuning path moved the current

## Cause

The first power-down for naiad_vi put an nmos switch under the rising tuning device and a pmos switch above the falling one. Those devices carry up to 59 uA (nmos at vdd) and 41 uA (pmos at 0 V), and every switch degenerated its device. With 4, 16 and 32 fins a switch the tuning current moved by 4.3 %, 1.2 % and 0.6 % at 0 V or vdd, and even at 32 fins the gain moved by 0.02 /V.

## Fix

No switch sits in a current path. The offset device takes its gate from pd_b instead of vdd, the reference diode is clamped to vss, and the rising tuning device takes vctrl through a transmission gate with a clamp to vss behind it. The falling pmos device needs nothing, because with every sink off its current has no path to vss. In operation the current moves by under 0.003 %. The clamp is rvt so that it draws at most 15 pA from the filter at tt and 0.14 nA at ss. With pd high the tuning current is at most 0.18 uA, at vctrl = vdd.

Shown by the vi bench at tt, and by a DC sweep of both versions into the 48-fin diode at tt and ss.
