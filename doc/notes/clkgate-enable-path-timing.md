# Output gate's enable reached the nor late at the slow corner

## Cause

The first naiad_clkgate took the flops' clock from the gated path's inverter through two more inverters, and its latch gave a true output that a further inverter turned into the nor's input. From a falling edge of the ring the enable then crossed eight stages before it reached the nor: three clock inverters, the flop's clock pair and slave, the latch's input inverter, clocked inverter, keeper inverter and output, and the enable inverter. In a scratch transient of the gate alone at ss, driven at 4.5 GHz through two of the project's inverters, the latch's output settled 99 ps after the falling edge, 11 ps before the next rising edge. At the top band at vdd the ss ring runs faster still, so the enable would have reached the nor after the ring had risen and cut the first or last pulse short.

## Fix

The flops and the latch take their clock from an inverter of their own on the ring's output, one stage from the edge, so their load stays off the gated path. The latch is an inverting latch whose clocked inverter drives the nor's input directly. In the same transient the nor's enable input settles 56 ps after the falling edge at ss and 33 ps after it at ff at 7.1 GHz, against low phases of 110 and 70 ps. In the clkgate bench's top band it settles 38, 44 and 31 ps before the ring's next rising edge at tt, ss and ff (4.5 to 7.3 GHz). The ring sees two two-fin inverters where it saw the output buffer's one.
