* ----------------------------------------------------------------------------
* naiad_bias.sp : behavioural stand-in of the bias block
* ----------------------------------------------------------------------------
.subckt naiad_bias ibias_cp ibias_amp ibias_vi ibias_ring vmid pd vdd vss

* about the nominal current into a diode near 0.3 V
Rcp   vdd ibias_cp   20k
Ramp  vdd ibias_amp  40k
Rvi   vdd ibias_vi   20k
Rring vdd ibias_ring 20k

* half supply, buffered
Emid vmid vss vdd vss 0.5
.ends naiad_bias
