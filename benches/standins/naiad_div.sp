* ----------------------------------------------------------------------------
* naiad_div.sp : behavioural stand-in of the divider, ratio from ndiv
* ----------------------------------------------------------------------------
.subckt naiad_div fin p0 p1 p2 n_req n_ack div vdd vss

* the stand-in takes its ratio from the deck's ndiv, not from p
Ain [fin] [dfin] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13)
Adiv dfin ddiv counter
.model counter d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=5e-12 fall_delay=5e-12)
Aout [ddiv] [div] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
Rack n_req n_ack 1k
.ends naiad_div
