* ----------------------------------------------------------------------------
* naiad_clkgate.sp : glitch-free enable gate on the ring's output
* ----------------------------------------------------------------------------
.subckt naiad_clkgate in en out vdd vss

* out = in and held, where held is en after two falling edges of in and a
* latch that passes only while in is low. held therefore moves only while
* in is low, when the nor's other input already holds out low.

* ----------------------------------------------------------------------------
* Ring inputs
* ----------------------------------------------------------------------------
* The flops and the latch take their clock from an inverter of their own on
* in, so their load stays off the gated path and the enable path starts one
* stage after the falling edge. The enable must reach the nor within the
* ring's low phase, 72 ps at the top band at ff.
Xin_inv     in     inb    vdd vss  naiad_inv
Xclock_inv  in     clock  vdd vss  naiad_inv

* ----------------------------------------------------------------------------
* Enable synchroniser and latch
* ----------------------------------------------------------------------------
Xsync1      en     clock  sync1   vdd vss  naiad_dff
Xsync2      sync1  clock  sync2   vdd vss  naiad_dff
Xhold       sync2  clock  held_b  vdd vss  naiad_latch

* ----------------------------------------------------------------------------
* Gating nor
* ----------------------------------------------------------------------------
Xgate       inb    held_b out     vdd vss  naiad_nor2

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_inb     inb     vss  {cwire}
Cw_clock   clock   vss  {cwire}
Cw_sync1   sync1   vss  {cwire}
Cw_sync2   sync2   vss  {cwire}
Cw_held_b  held_b  vss  {cwire}

.ends naiad_clkgate
