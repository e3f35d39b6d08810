# Whole PLL has no operating point at ss

## Cause

The runs of the whole PLL find their operating point with the settled bias, pump, filter and V-to-I held at their values. At ss this failed: gmin stepping, source stepping and the transient operating point all stopped, with singular-matrix warnings on the detector's devices. With the divider taken out of the deck it converged, so the divider's dynamic nodes and flip-flop loops are the cause. Starting from uic instead let the bias fall into its dead state (doc/notes, settled bias collapses when a run starts with uic): the ring period then ran from 321 ps to 278 ps over the first 15 ns.

## Fix

Each start now takes a snapshot of the clocked blocks first. The whole deck runs for 0.4 ns with uic from the settled bias, with the codes held and n_req low, and the final voltages of the ring, divider and output buffer join the held nodes. The operating point then converges at ss, and the pilot loads N = 15 with n_ack at 9.3 ns. Shown by the loop bench's pilot at ss.

At ff the snapshot run itself stopped at 25 ps on the bias cell's pd_b with a time step too small, as the uic start kicks that small node. The snapshot run sets chgtol to 1e-18, which ran it to its end; it lasts 0.4 ns, so the cost is small. The runs that give the figures keep the default chgtol. Shown by the loop bench's pilot at ff.
