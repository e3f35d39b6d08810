# Filter preset leaves C1 far from vmid

## Cause

The preset gate ties vctrl to vmid within a few ns, but C1 reaches vmid only through R1, a time constant of 154 ns at tt, 222 ns at ss and 98 ns at ff with the passive spread. C2 is only 0.37 pF against 22 pF, so once preset_en falls vctrl moves to within a few mV of the series node (charge sharing, worked by hand, not simulated). A band change held the preset for 33 reference cycles, 17 for the band choice and 16 for the wait before release. With the series node read 16 cycles after preset_en, the preset bench found it 231 to 233 mV from vmid at tt, 246 to 251 mV at ss and 193 to 194 mV at ff from either rail (preset bench before the fix, tt, ss and ff, signoff/naiad_step.toml). In the ratio_steps case of the logic bench, where the model's filter starts from the locked control voltage, the 33-cycle preset released it 12.8 to 28.1 mV from vmid (logic bench with the former sequencer, signoff/naiad_step.toml). At start-up the band search keeps the preset on for about 5 us, over 20 time constants, so only a band change suffered.

## Fix

The sequencer holds every preset for at least PRESET_HOLD + 1 reference cycles from the rise of preset_en, and still waits 16 cycles after the band is switched. The register is listed in the table below.

| Address | Register | Reset | Function |
|---|---|---|---|
| 0xD | PRESET_HOLD | 255 | preset length less one, in reference cycles |

A band change therefore holds the preset for 256 cycles (1.02 us), 4.6 time constants at ss. The band search is longer than the hold, so start-up keeps its timing. A ratio change inside one band takes no preset and keeps its relock time, while a band change, which the specification does not time, now spends about 0.9 us longer in the preset. The longer hold was chosen over a second gate from the series node to vmid, which would need the vmid buffer to move C1's charge (7.7 pC at tt).

The preset bench reads vctrl after the 16-cycle wait from four starts (settled bias or waking bias, from 0 V or from vdd). It reads the series node at the release after 256 cycles from the two settled starts alone, as a band change finds the bias settled. The worst figures are given in the table below.

| Corner | vctrl within 5 mV (ns) | vctrl error at 16 cycles (mV) | Series node error at 256 cycles (mV) |
|---|---|---|---|
| tt | 3.765 | 2.187 | 0.489 |
| ss | 4.054 | 2.903 | 3.528 |
| ff | 3.029 | 1.499 | 0.013 |

The figures come from the preset bench at tt, ss and ff (signoff/naiad_step.toml), run on the committed cells after the bench took its present form. In the ratio_steps case of the logic bench every band change now holds the preset for 256 cycles, and the model's filter is released 0.046 to 0.101 mV from vmid against a 5 mV limit (logic bench, signoff/naiad_step.toml). The hold was not simulated on the transistor loop deck.

Writes below 255 are now raised to it (doc/notes, preset hold shortened by a register write).
