# Ring keeps running after power-down

## Cause

naiad_ring had no pd input. With pd raised on the running ring (band 7 at vctrl = 0.55 V, tt, in a scratch copy of the ring_pd deck), clk_out kept toggling for 32 ns after pd, 38 edges in all. Two sources held the tuning current up. The ring's timer read the floor diode as present for 2.5 ns after pd, and once its bypass closed, the 2 pF floor filter drained only through the 4-fin floor diode, from 0.309 V to 0.221 V in 37 ns. The V-to-I's own floor and offset filters drain through their 2-fin bypass switches, the offset gate from 0.70 V to 0.37 V in the first 9 ns, so the V-to-I kept sinking from itune as well. The supply fell from 6.2 mA before pd to 1.3 mA 9 ns after it. A clamp on the ring's floor alone would therefore not stop the ring.

## Fix

pd clamps the floor diode and clears the bypass timer, so the floor filter drains and the timer restarts at every release. pd also clamps nbias, the gate of the nmos starving devices, which stops the ring whatever itune still carries. A 24-fin clamp held nbias only at 0.24 V against the mirror's current, and the ring gave five more edges in the 3.2 ns after pd. With 96 fins nbias falls to 54 mV and the ring stops within 15 ps of pd.

A stopped ring can leave a node between the rails. At ss ring5 stopped at 0.31 V, near the tap's threshold, and crept up by leakage, so out rose slowly 0.83 ns after pd. The first inverter of the output tap is therefore a nor with pd, which holds out high in power-down.

The ring_pd bench then counts no clk_out edges from 1 ns to 20 ns after pd at tt, ss and ff. With pd low every clamp is off. The vco bench at tt gives every band frequency within 0.005 % of the same bench on the ring without pd, and the 96-fin clamp's leakage moves nbias by 16 uV at ss (100 C). The ring bench's run with pd high draws 1.12 uA at tt, against 1.61 uA before.

Until the V-to-I's filters have drained, the tuning current still flows through the ring's mirrors into the nbias clamp, so each power-down costs some energy over tens of nanoseconds.
