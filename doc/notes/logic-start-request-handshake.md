# New ratio put out with a toggle unanswered after reset

## Cause

The sequencer copied the requested ratio into p on every cycle of the bias wait after reset. Reset returns n_req to 0, and the divider's retimer keeps its state through it (the ring only stops), so a divider whose acknowledge was high takes the reset as a toggle and loads p on the first divided edges after the release. The retimer also starts from any state at power-up and may answer a toggle that was never sent. In both cases p could change while the divider was loading it, against the rule that p is held steady while a toggle is unanswered. The random event runs of the logic bench (seeds 201 to 205, 60 events each) found it 12 times, at 0, 3, 1, 4 and 4 events of the five seeds, at the first release of reset and after resets in the event list. The same runs also failed once on a new p with no toggle after it (seed 203) and once on the bench's check of late ratio loads (seed 204). Neither has failed since the fix.

## Fix

p keeps its reset value through the bias wait, and the first request of S_PRESET puts out the requested ratio. That request already waits for an idle acknowledge and eight divided edges, which flush the retimer. The start-up table is still counted at the requested ratio.
