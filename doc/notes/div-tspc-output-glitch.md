# TSPC flop outputs glitched on every input edge

## Cause

The first 2/3 cell stored the complement of its count state and the modulus as a NAND, so both flop outputs stayed high across most input edges. A nine-transistor TSPC flop whose output stays high discharges its middle node only after the clock has risen, and the clocked output stack pulls the output down until it does. The modulus output crossed mid-rail for 4 to 5 ps on every edge at ss and 6 GHz, and the same dip on the count flop would have reached the next cell as a false clock.

## Fix

Each flop now stores a state that is high for exactly one period of its clock (the count pulse and the true modulus), so no output is ever high across two edges and the race cannot occur. The swallow flop was removed, because its state equals the modulus ANDed with p, which the count flop now forms in its input stage.

Shown by a transient of the three-cell chain alone at ss with a 6 GHz input.
