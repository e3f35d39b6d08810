* ----------------------------------------------------------------------------
* naiad_ring.sp : behavioural stand-in of the banded ring
* ----------------------------------------------------------------------------
.subckt naiad_ring band0 band1 band2 band3 itune ibias out vdd vss
Rbias ibias vss 15k

* tuning current to a control voltage, 1 V per 100 uA
Vtune vdd itune 0
Bcontrol control vss V = i(Vtune)*1e4
+ * pow(1.05, u(v(band0)-vdd/2) + 2*u(v(band1)-vdd/2) + 4*u(v(band2)-vdd/2) + 8*u(v(band3)-vdd/2))
Rcontrol control vss 1meg

* 2 GHz per volt above 10 MHz, so 100 uA in band 0 gives 2.01 GHz and each band step 5 %
Aosc control dout oscillator
.model oscillator d_osc(cntl_array=[0 10] freq_array=[1e7 2.001e10] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
Aout [dout] [out] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends naiad_ring
