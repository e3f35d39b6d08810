# Divider retimer built from extracted kit cells

## Cause

The retimer of naiad_div held six DFFHQNx1, three AOI22xp5, an XOR2xp5 and two INVx1 from the kit's extracted netlists, and the divider bench drove and loaded the divider through more kit cells. Each of these cells carries many tiny resistors and capacitors, and its inner nets carry none of the wire load. The divider bench at tt took 995 s of CPU for 70,323 time points, about 14 ms a point, well past the ten minutes that a corner may take.

## Fix

The retimer is now built from the project's own naiad_dff, naiad_xor2 and naiad_mux2, with {cwire} on every net. The bench drives the divider through naiad_inv and loads it with naiad_inv and a naiad_dff clock pin. A time point now costs about 8 ms. The bench also loads every ratio from 8 to 15 and counts the wrong ones as ratio_errors, which makes its runs 121.5 ns long. With a 1 ps step it took 1,035 s for 127,254 points at tt. With the step limited to 5 ps at 3.75 GHz and 3 ps at 6 GHz, and chgtol at 1e-16 (doc/notes, divider bench stopped with its step at the limit), it takes 299 s for 36,397 points at tt, 316 s for 33,571 at ss and 543 s for 38,660 at ff. Every ratio divides correctly at all three corners.
