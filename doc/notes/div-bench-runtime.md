# Divider bench ran past the 30-minute limit

## Cause

The first bench placed three dividers (N = 15 and N = 8 at 3.75 GHz, N = 15 at 6 GHz) for 48 ns with a 1 ps step. Each divider has about 280 BSIM-CMG devices, most of them in the kit flops, and a time point cost about 8 ms per divider, so signoff stopped the run at 30 minutes (div bench, tt).

## Fix

The bench drives one divider through the whole sequence in a 50 ns run and repeats a 17 ns run at 6 GHz after changing the clock source with alter. KLU is used as the solver, which saves about 15%. A corner now takes 9 to 12 minutes.
