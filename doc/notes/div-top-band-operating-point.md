# Divider on the top band found no operating point at ss

## Cause

The divider bench's top-band runs place the whole naiad_div on the ring, in band 15 at vctrl = vdd, with the settled bias held while ngspice finds the operating point. A 1 Gohm shunt on every node was meant to give the divider's dynamic nodes a DC path. At tt both runs converged, and at ss the run at N = 8 needed source stepping while the run at N = 15 failed gmin and source stepping with NaN on every bias node (divider bench, ss).

## Fix

Each top-band run starts as the whole PLL's runs do. A 0.4 ns run from zero volts, with the bias nodes at their settled values, gives a snapshot of the ring, divider, output buffer and div_clk loads, and the run then finds its operating point with the settled bias and that snapshot held, at a 10 Gohm shunt. The N = 15 run at ss then converged after dynamic gmin stepping.
