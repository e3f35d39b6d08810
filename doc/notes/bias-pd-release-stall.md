# Transient stall at pd release

## Cause

The half-supply divider first had a pmos and an nmos switch to cut its current in power-down. With them the run stopped with "Timestep too small" a few tens of ps after pd fell, at tt and ff. Removing any single wire capacitor moved the failure about. The nodes of a few attofarads around the switches and the kit inverters hold charge far under the default chgtol of 1e-14 C, so their truncation error is never checked and Newton fails at the next sharp event.

## Fix

The bench sets chgtol to 1e-18 C, and with it the switched divider also runs at every corner. The switches stay out all the same, so that decks with the default chgtol cannot stall here. The divider is 2 x 1 Mohm and draws 0.35 uA in every state.

Shown by the bias bench at tt and ff (pd release at 2 us).
