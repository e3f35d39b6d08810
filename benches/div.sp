naiad_div bench: ratios, ratio change, power and 6 GHz check
* ----------------------------------------------------------------------------
* div.sp : divider ratio, ratio change, power and 6 GHz check
* ----------------------------------------------------------------------------
.include $ROOT/spice/naiad_div.sp

.option method=trap klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdiv   vdiv  0  {vdd}
Vbench vb    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* fin runs at 3.75 GHz and is switched to 6 GHz for the second run.
Vclk   clk   0  pulse(0 {vdd} 0 20p 20p 113.333p 266.667p)
Xclk1  0 vb clk   clkb  INVx1_ASAP7_75t_R
Xclk2  0 vb clkb  fin   INVx1_ASAP7_75t_R

* N = 15 until 24.5 ns, then N = 8
Vratio pset  0  pwl(0 0 24.5n 0 24.52n {vdd})
Xratio 0 vb pset  p     INVx1_ASAP7_75t_R

* requests at 0.3 ns (loads N = 15) and 28.5 ns
Vreq   rset  0  pwl(0 {vdd} 0.3n {vdd} 0.32n 0 28.5n 0 28.52n {vdd})
Xreq   0 vb rset  n_req INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
Xdiv   fin p p p n_req n_ack div vdiv 0 naiad_div

* detector input, logic clock pin and the logic's n_ack input
Xpfd   0 vb div   pfd   INVx1_ASAP7_75t_R
Xlogic 0 vb div   pfd   logic DFFHQNx1_ASAP7_75t_R
Xsack  0 vb n_ack sack  INVx1_ASAP7_75t_R

.control
let tin   = 266.667e-12
let tfast = 166.667e-12
tran 1p 50n 0 1p uic
let half = 0.5*v(vb)[0]
let top  = v(vb)[0]

* ----------------------------------------------------------------------------
* N = 15, ratio and power
* ----------------------------------------------------------------------------
* The flops start from zero volts, so the first n_ack edge proves nothing.
* The load is taken as done at the fourth retimer edge after the request.
meas tran req1 when v(n_req)=$&half rise=1
meas tran ld1  when v(div)=$&half fall=4 td=$&req1
meas tran a15s when v(div)=$&half rise=1 td=$&ld1
meas tran a15e when v(div)=$&half rise=3 td=$&ld1
meas tran idiv avg i(vdiv) from=$&a15s to=$&a15e
let ratio_n15    = (a15e - a15s)/(2*tin)
let div_power_uw = -idiv*top*1e6

* ----------------------------------------------------------------------------
* Change to N = 8
* ----------------------------------------------------------------------------
meas tran reqt when v(n_req)=$&half fall=1 td=27n
meas tran ack2 when v(n_ack)=$&half cross=1 td=$&reqt
meas tran b8s  when v(div)=$&half rise=1 td=$&ack2
meas tran b8e  when v(div)=$&half rise=3 td=$&ack2
meas tran c8e  when v(div)=$&half rise=5 td=$&ack2
let n_ack_delay_ns = (ack2 - reqt)*1e9
let ratio_after    = (b8e - b8s)/(2*tin)
let ratio_n8       = (c8e - b8e)/(2*tin)

echo "ratio_n15 = $&ratio_n15"
echo "ratio_n8 = $&ratio_n8"
echo "n_ack_delay_ns = $&n_ack_delay_ns"
echo "ratio_after = $&ratio_after"
echo "div_power_uw = $&div_power_uw"

* ----------------------------------------------------------------------------
* 6 GHz at N = 15
* ----------------------------------------------------------------------------
alter @vclk[pulse] = [ 0 $&top 0 20p 20p 63.333p 166.667p ]
alter @vratio[pwl] = [ 0 0 1 0 ]
tran 1p 17n 0 1p uic
let half = 0.5*v(vb)[0]
meas tran req3 when v(n_req)=$&half rise=1
meas tran ld3  when v(div)=$&half fall=4 td=$&req3
meas tran f15s when v(div)=$&half rise=1 td=$&ld3
meas tran f15e when v(div)=$&half rise=3 td=$&ld3
let ratio_n15_6ghz = (f15e - f15s)/(2*tfast)
echo "ratio_n15_6ghz = $&ratio_n15_6ghz"
.endc

.end
