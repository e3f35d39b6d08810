# Whole 700 ns run at tt stops at 264 ns

## Cause

With the 5 ps step limit of the tt transistor runs, the whole 700 ns run of `make loop-full CORNER=tt` stopped at 264.43 ns with a time step too small, ngspice naming ref_bar, the node that the ff pilot named at 5 ps and 4 ps (doc/notes, whole PLL at ff stops at its first divided edge). It had taken 53,682 time points and 1054 s of analysis. Up to its stop it followed the settling run at tt: its first four counted errors were -247, -206, -160 and -119 ps against -250, -205, -158 and -117 ps. The ten-cycle runs at tt pass at 5 ps, but a 700 ns run meets about fifteen times as many reference edges, each a chance of the stall, whose cause inside the detector is still open. The report of that run also took the clearing reference edge, which comes while the pump is off, as its first cycle, and it printed nothing of a run that stopped short.

## Fix

The whole run takes a 3 ps step limit at every corner. The report drops the clearing edge, and prints the final time, analysis seconds and time points before it fails on an aborted run. A first try took the 3 ps limit in the whole run only, with the pilot still at 5 ps. It reached 700 ns in 3063 s of analysis and 235,589 time points, with 161 locked cycles and a static phase error of 2.75 ps, but its first counted error was -275.6 ps rather than -250 ps: at 3 ps the ring ran about 0.2 % faster than at 5 ps (divided periods of 3.992 to 3.995 ns against 3.998 to 4.003 ns before the first counted edge), so the pilot's control voltage was off for the deck it set. The snapshot and pilots of the whole run therefore take the same 3 ps limit; there the pilot put the control voltage for lock at 0.2874 V, against 0.2910 V at 5 ps. Whether 3 ps itself has converged has not been run; the model's oscillator curve has to be taken at the step limit of the runs that it is compared with.

With both at 3 ps, `make loop-full CORNER=tt` reached 700 ns in 2780 s of analysis and 235,581 time points, with 163 of 170 cycles locked, a static phase error of 2.63 ps and a first counted error of -248.1 ps. Shown by that run; its figures are in the datasheet, Section 7.1.
