# Bias start-up leg too weak at the slow corner

## Cause

The first start-up leg sensed core_ngate with an slvt nmos against a pull-up of one rvt fin at l = 210 nm. At 100 C the sense device leaked more than the pull-up could source, so the start node stayed near 130 mV and the kick never turned on. The core crept up on leakage alone and took 450 ns after the supply ramp, and after a pd pulse it did not restart at all.

## Fix

The leg is now an inverter on core_ngate (one lvt pmos fin at l = 42 nm, two lvt nmos fins) that drives a two-fin kick. The pull-up is fed from pd_b, so it draws nothing in power-down and 0.7 to 2.3 uA in operation.

Shown by the bias bench at ss (supply ramp and pd release).
