# Planted lock fault hidden by the gate's wait

## Cause

The planted logic_lock fault lets the lock detector follow the registered sequencer state, so lock falls one cycle after a band change has started. The bench counted lock cycles from the rise of preset_en. Once band changes wait behind the output gate for three cycles, lock had fallen before preset_en rose, and the fault read zero cycles of lock in band changes in the recalibration case.

## Fix

A band change is taken to start when clk_en falls ahead of its preset. The bench counts the cycles with lock high after such a fall, beyond the cycle by which clk_en follows a new lock, and adds them to lock_in_band_change when the preset rises. With the fault applied, the recalibration case reads one cycle and one failed check (clk_en low with lock high).
