# Tile clocked during band searches and step overshoots

## Cause

clk_out was the ring through the buffer with no gate. A band search steps bands 0 to 15 with vctrl at vmid, where band 15 runs at 4.92, 3.92 and 6.2 GHz at tt, ss and ff (design review, R31). Inside a band, the fast gear's pump pulses through R lift vctrl by up to 0.15 V for a few nanoseconds after a step up, so in the model a step from 14 to 15 peaks at 3.86 to 4.01 GHz and one from 13 to 14 at ff at 3.748 GHz (design review, R37).

## Fix

The logic drives clk_en, which the analog gate retimes onto the ring's falling edge. clk_en is low from reset and rises on the falling edge after lock is set. Before a band search, a band change or a step up into N of GATE (14 at reset) or more, the sequencer lowers clk_en and waits in a gate state until it has been low for three cycles, so that the preset and band move four cycles and the new ratio three and a half cycles after clk_en falls. A loss of lock also lowers clk_en. Steps down and steps up into N under GATE keep clk_en high. A state that follows a long-low clk_en (a second request during a band change) goes on without the wait.

The logic bench watches clk_en on every falling edge of every case: it never rises without lock, is high within two cycles of lock, is never high with preset_en, and has been low at least two cycles when preset_en rises, the band moves or a gated step goes out. In the ratio_steps case (tt) clk_en stays high through the steps from 15 to 14 and from 11 to 12, and falls through the step from 14 to 15 and the band changes from 8 to 15, 15 to 8 and 8 to 11.

The gate_paths case (div_clk from a 3.5 GHz ring in every band, so that only N = 14 locks) takes the gated step from 14 to 15, a request for 15 withdrawn during the wait, which never reaches the divider, and a recalibration written during the wait, which counts its table at 14 before the step to 15 goes out.
