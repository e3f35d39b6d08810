# Spur bench found no balance offset

## Cause

The spur bench searches for the offset between the divided and the reference edge at which the pump's net charge over a cycle is zero, from the drift of the filter's series node over 12-cycle runs. At the default chgtol the drift did not follow the offset (spur bench, tt): -10 ps gave -8.2 uV a cycle, -5.5 ps +6.8 uV, -2.3 ps +1.4 uV and 0 ps +2.4 uV, so the secant search stepped away and failed. The net charge is a few hundred attocoulombs a cycle, while the pump's switching charge lay under the default chgtol of 1e-14 C, so every run carried its own error a cycle. At -5.5 ps a reltol of 1e-4 gave 8.3 uV with the same time points, a 1 ps step limit 2.5 uV, chgtol of 1e-16 1.80 uV, the same with a 2 ps limit 1.79 uV, and chgtol of 1e-18 2.66 uV.

## Fix

The runs in lock set chgtol to 1e-16, where the drift no longer moves with the step limit. The search then settled in five runs at -7.86 ps at the sources (-6.45 ps at the detector's inputs), with 0.2 ps left. Between runs 0.86 ps apart the drift still moves by 2.1 uV, against about 1 uV a picosecond over the whole range, and 1e-18 differs from 1e-16 by 0.9 uV a cycle, so the balance is known to about 1 ps. The ripple at the reference frequency was 15.4 uV at the balance and 54.7 uV at -14.2 ps, so 1 ps moves the spur by a few dB, far inside the margin to the specification's limit (spur bench, tt, signoff/naiad_step.toml).
