# CI run held by the loop bench's chain at ff

## Cause

A clean-clone CI run took 31.7 minutes on eight cores, and a later one on a machine of the same kind 34.5 minutes, against the 30 that the plan aims at. The run used 160 CPU-minutes of user time, which eight cores hold in 20 minutes, but its load averaged about 5 of the 8 (one-minute load, read every minute through that run), for three reasons read from its folders:

- The loop bench at ff ran its preset (2.2 minutes), its pilot (4.0) and then its settling run (11.8) one after another, with the early and late transistor runs (6.0 and 7.3) in the one slot left beside the settling run. The settling run waited for the pilot only for the stand-in's fit: the whole PLL's frequency over the oscillator deck's, and the divided clock's edges and duty and the reference drivers' delay.
- signoff ran four benches side by side with two ngspice runs each, but each bench runs a single deck for much of its time (band search, pilot, settled starts), so about three cores stood idle through the first ten minutes and the last eight.
- The planted faults rerun the model bench at ss and the logic bench after the rows, and both ran on one core for most of their 3.6 and 2.6 minutes: the model bench measured its 16 band centres and 8 lock points one after another, and the logic bench ran its 17 cocotb tests in one simulator.

## Fix

- The loop bench's settling run no longer waits for the pilot. A divider edge run, the divider from a clock at 3.75 GHz into the detector's input stage and the logic's clock root, with N = 15 loaded through n_req and n_ack and the reference drivers' probe chain, runs beside the preset and gives the stand-in its edges, duty and the drivers' delay. The stand-in's frequency is the preset band's curve moved by the step offset, which the bench already measures for the pilot's start; in the CI run above the step offset and the pilot's fit agreed within 0.04 % at every corner (0.99789 against 0.99787 at tt, 0.99815 against 0.99776 at ss, 0.99949 against 0.99941 at ff). The pilot's own fit and edge are printed beside them (pilot_fit_scale, pilot_div_rise_ps, pilot_div_duty). The settling run holds no slot of the bench's pool, so the pilot and then the two transistor runs go beside it, and the bench keeps at most one run more than its pool.
- With naiad_pfd itself on div_clk, the divider edge run's start from zero volts stopped at the first divided edge at ff with a time step too small on the clock driver's output, and it took 210 s at ff with chgtol 1e-18. With the detector's two-fin input stage in its place, as in the divider bench, it ran at ff in 98 s at the whole PLL's 3 ps limit, and gave against the pilot of the CI run: divider delay 64.84 against 64.72 ps, duty 0.26611 against 0.26614, rise 5.00 against 5.40 ps, fall 4.81 against 5.18 ps, drivers' delay 7.66 against 7.74 ps. The rises are two or three time points of a 5 ps step limit (3 ps at ff) and move with where the points fall.
- make test gives signoff half as many benches again as the cores hold at the pool's size (6 on 8 cores, 1 on 2 cores); the benches beside the loop bench run at a lower priority, so the loop bench keeps its cores.
- The model bench runs its band centres in chains side by side, one a slot of its pool, each chain's top band bounded from the slowest corner; it runs its lock points side by side, each ratio in folders of its own; and its detector and divider runs go at the start beside the settled start and the pump curves.
- The logic bench runs its cocotb tests in two groups of about 110 s each, side by side when the pool holds two.

The figures of the runs after the fix are in the datasheet's Section 5.1.
