# Model loaded a new ratio inside a divided period

## Cause

The large-signal model counted each divided period against the ratio set at that moment, so a ratio written between two divided edges changed the period already under way. The divider loads a new ratio only at a divided edge. A ratio lowered below the cycles already counted also asked for an edge in the past. The local oscillator gain had a second fault: at the first and last control points the difference straddled the held end of the table and gave half the gain.

## Fix

The model keeps the ratio of the period under way and takes the new one at the next divided edge, and the gain's difference stays inside the table. A relock from N = 12 to 13 in band 13 of the ss band table in tests/cases, with the nominal 20 uA pump unit, the ss filter and a 70 ps divider delay, moved from 838 ns to 842 ns. Both are covered by tests/test_model_loop.py.
