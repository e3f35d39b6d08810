naiad_outbuf bench: 3.75 GHz clock into the 20 fF tile load
* ----------------------------------------------------------------------------
* outbuf.sp : edges, duty cycle, power and input load
* ----------------------------------------------------------------------------
.param period=266.67p

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vdrive    vdrive    0  {vdd}
Vspare    vspare    0  {vdd}
Vclk      clk  0  pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})

* The spare driver sees the same wire but no buffer, so the gap between the
* two drivers' supply currents gives the buffer's input capacitance.
Xdrive    clk  in        vdrive  0  naiad_inv
Xspare    clk  in_spare  vspare  0  naiad_inv
Cw_in        in        0  {cwire}
Cw_in_spare  in_spare  0  {cwire}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xout      in  out  vdd  0  naiad_outbuf
Cload     out 0  20f

* Every node holds far less charge than the default chgtol: a 0.15 fF wire at
* 0.7 V is 1e-16 C. The step then grows too long at a clock edge and the run
* aborts. chgtol is set below that charge.
.option method=trap chgtol=1e-18

.control
set num_threads=1
tran 0.5p 2.7n 0 1p

* meas output is dropped so that only the figures below reach the log
meas tran vdd_on   find v(vdd)     at=2n                                    > /dev/null
let level_low  = 0.2*vdd_on
let level_mid  = 0.5*vdd_on
let level_high = 0.8*vdd_on
meas tran rise_t   trig v(out) val={level_low}  rise=7 targ v(out) val={level_high} rise=7  > /dev/null
meas tran fall_t   trig v(out) val={level_high} fall=7 targ v(out) val={level_low}  fall=7  > /dev/null
meas tran out_up   when v(out)={level_mid} rise=6                           > /dev/null
meas tran out_down when v(out)={level_mid} fall=1 td={out_up}               > /dev/null
meas tran out_next when v(out)={level_mid} rise=1 td={out_down}             > /dev/null
meas tran in_up    when v(in)={level_mid}  rise=6                           > /dev/null
meas tran in_down  when v(in)={level_mid}  fall=1 td={in_up}                > /dev/null
meas tran in_next  when v(in)={level_mid}  rise=1 td={in_down}              > /dev/null
meas tran out_max  max v(out)      from=1.6n to=2.67n                       > /dev/null
meas tran out_min  min v(out)      from=1.6n to=2.67n                       > /dev/null
meas tran idd_avg  avg i(vdd)      from=1.6n to=2.667n                      > /dev/null
meas tran idrive   avg i(vdrive)   from=1.6n to=2.667n                      > /dev/null
meas tran ispare   avg i(vspare)   from=1.6n to=2.667n                      > /dev/null

let frequency       = 1/(out_next-out_up)
let out_rise_ps     = rise_t*1e12
let out_fall_ps     = fall_t*1e12
let out_duty        = (out_down-out_up)*frequency
let in_duty         = (in_down-in_up)/(in_next-in_up)
let duty_error_pct  = abs(out_duty-in_duty)*100
let out_swing_pct   = (out_max-out_min)/vdd_on*100
let outbuf_power_uw = -idd_avg*vdd_on*1e6
let in_cap_ff       = (ispare-idrive)/(vdd_on*frequency)*1e15
print out_rise_ps out_fall_ps duty_error_pct out_swing_pct outbuf_power_uw in_cap_ff
.endc
.end
