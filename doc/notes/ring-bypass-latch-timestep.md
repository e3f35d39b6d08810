# Filter bypass timer stops the transient at its trip

## Cause

The timers that hold the floor and offset gate filters bypassed after power-down (naiad_vi, naiad_ring) end with a pmos that latches the timer node to the rail once its inverter trips. With a one-fin, minimum-length latch device, a transient of naiad_bias, naiad_vi and the ring's mirrors with pd released at 100 ns stopped with a time step too small at the trip (299 ns at tt, 373 ns at ss), ngspice naming pd, a node that takes no part in the trip. The same deck without the latch device ran to its end.

## Fix

The latch device is 336 nm long, so it pulls the 0.25 pF timer node up over a few tens of nanoseconds rather than at once. The deck then runs to its end at tt and ss, and the timer node settles within 0.1 mV about 500 ns after the release at ss. At ff the deck stopped at 130 ns during the bias start, naming pd, with the cells as drawn before the filters as well, and ran to its end with a 0.2 ns step limit. That deck is a scratch transient, not a committed bench.
