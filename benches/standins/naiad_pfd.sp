* ----------------------------------------------------------------------------
* naiad_pfd.sp : behavioural stand-in of the phase-frequency detector
* ----------------------------------------------------------------------------
.subckt naiad_pfd ref fb hold up upb dn dnb vdd vss

* input bridges
Ain [ref fb hold vdd vss] [dref dfb dhold done dzero] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13)

* two flip-flops and a delayed reset
Aup done dref dzero dclear dup dupn flop
Adn done dfb  dzero dclear ddn ddnn flop
.model flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
Aboth [dup ddn] dboth reset_gate
.model reset_gate d_and(rise_delay=35e-12 fall_delay=5e-12)
Aclear [dboth dhold] dclear either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)

* output bridges
Aout [dup dupn ddn ddnn] [up upb dn dnb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends naiad_pfd
