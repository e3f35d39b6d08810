# Oscillator operating point fails at ff

## Cause

With the bias nodes held at their settled values, the oscillator deck found no operating point at ff (-40 C, 0.735 V): gmin stepping, source stepping and the transient operating point all ended with NaN on every bias node, and only when the ring was in the deck. At tt the same deck converged.

Once the ring and V-to-I were scaled by 14 and their floor and offset gates filtered, the operating point failed again at ff with NaN on every node, at 27 of the 112 points of the oscillator bench with the 10 Gohm shunt and at 39 with 1 Gohm, scattered over bands and control voltages (vco bench, ff). The direct Newton iteration fails at every point. At the first point it gave NaN on every node after one iteration (itl1 = 1), so no node can be named as the first to go. The filters brought in the two bypass timers, each with a wake node that a 1 Mohm resistor charges and a weak pmos then latches to the rail. Left free, these two nodes stopped dynamic gmin stepping at every point tried. Source stepping and the transient operating point after it found a solution at some points and not at others, which accounts for the scatter.

The table below gives the scratch decks that led there, each the first point of the bench (band 0, vctrl at 0 V) built from the vco bench's ff header and netlist. None of these decks is a committed bench.

| Deck | Operating point |
|---|---|
| As in the bench | NaN on every node |
| Output buffer or divider cell left out | found by source stepping |
| V-to-I replaced by a 4.5 mA sink | found by source stepping |
| KLU, pivrel of 0.1, gmin of 1e-10 or rshunt of 1e8 (direct iteration only) | NaN on every node |
| Filter and timer nodes given as .nodeset | found by source stepping |
| One wake node held | found by source stepping |
| Both wake nodes held | found by dynamic gmin stepping in 0.8 s |

A single ring stage with its inputs and biases on sources, and the V-to-I alone, also failed the direct iteration at ff. The stage's nodes swung to tens of volts, and the V-to-I's reference node went to NaN.

## Fix

The deck sets rshunt to 10 Gohm, a path to ground on every node of 74 pA at 0.74 V, far under the devices' own leakage. The operating point then converged at ff, and band 0 at 0.15 V ran at 1.834 GHz as it did from the zero start. Shown by the vco bench at ff.

The wake nodes of both timers (xvi.wake and xring.wake) are now held at their settled values with the bias nodes while the operating point is found. The settling run ends with both at the rail, which is also their DC value with the bias present, so the hold sets the state that the oscillator runs in and moves no other node. With the hold, every one of the 112 points of the bench found its operating point by dynamic gmin stepping in a scratch run of the bench's own deck with 20 ps transients, against 42 failures without it. Gmin stepping still met singular matrices at the internal nodes of some band capacitor devices (Ncap0, Ncap2) and recovered from them. The cells and the 10 Gohm shunt are unchanged.

The vco bench at ff (`signoff sim signoff/naiad_step.toml vco --corner ff`) then took all 112 points, with fmin at 1.859 GHz, fmax at 6.873 GHz and a least overlap of 46.6 %. The same bench at tt and ss gave band tables within 0.0005 % of those taken before the hold, so the hold does not move the operating point where it already converged.

The ring's own bench (benches/ring.sp), which starts from zero with no settled bias, stopped at ff with the same failure of the operating point once the timers were in the cells. It now gives both wake nodes an initial condition at vdd and takes the 10 Gohm shunt, and runs at every corner. The spur bench, whose lock deck holds the V-to-I and the ring's mirrors with both timers, holds the two wake nodes with its bias nodes in the same way.
