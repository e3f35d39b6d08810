# V-to-I and ring bias diodes above the bias compliance

## Cause

The V-to-I and the ring took their 20 uA from naiad_bias in one-fin slvt diodes of twice the minimum length. Those diodes sat at 0.48 V (tt) and 0.52 V (ss), above the 0.44 V to which the bias outputs hold their current at ss, so the ring's floor and the V-to-I's fixed share were up to 12 % short at ss.

## Fix

Both diodes and the mirrors beside them were widened to four fins, keeping the 1:1 ratio, to bring the diode voltage under the compliance limit. The shortfall was found by the bias bench at ss.
