# Ring bench stops at a 2 ps step with the bias and pd in the deck

## Cause

Once the ring bench took its currents from naiad_bias and drove pd of the bias and the V-to-I through naiad_inv, each of the five frequency runs stopped with a time step too small at a ring edge, naming pd (tt). A variant with pd from an ideal source stopped at the bias cell's pd_b, and one with ideal reference currents at ibias_vi, so the named node does not locate the cause. chgtol of 1e-18, method gear, trtol of 1, reltol of 1e-4, vntol of 10 uV and rshunt of 1 Tohm did not help. The same deck with the committed ring stage stopped in the same way.

## Fix

The runs take a maximum step of 1 ps, and all six runs finish. The bench takes about 150 s at tt instead of 46 s. With the committed ring stage the frequencies agree with the earlier bench within 0.2 %.

Shown by the ring bench at tt.
