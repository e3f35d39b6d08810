naiad_div bench: ratios, ratio change, power and 6 GHz check
* ----------------------------------------------------------------------------
* div.sp : divider ratios, ratio change, power and 6 GHz check
* ----------------------------------------------------------------------------
.include $ROOT/spice/naiad_div.sp

* The divider's nodes hold about 0.2 fC, far under the default chgtol, so
* the step crossed their 5 to 10 ps edges unchecked and at ff stopped at the
* first cell's first output edge.
.option method=trap klu chgtol=1e-16

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdiv   vdiv  0  {vdd}
Vbench vb    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* fin runs at 3.75 GHz and is switched to 6 GHz for the second run.
Vclk    clk    0  pulse(0 {vdd} 0 20p 20p 113.333p 266.667p)
Xclk1   clk    clkb   vb 0  naiad_inv
Xclk2   clkb   fin    vb 0  naiad_inv

* N = 15, 8, 9, 10, 11, 12, 13, 14, each set 0.2 ns before its request.
* Each request waits three divided periods of the ratio before it, the
* longest the retimer can take, so it never meets the previous load.
Vratio0 pset0  0  pwl(0 0 27.5n 0 27.52n {vdd} 45.3n {vdd} 45.32n 0 52n 0 52.02n {vdd} 59.5n {vdd} 59.52n 0 67.8n 0 67.82n {vdd} 76.9n {vdd} 76.92n 0 86.8n 0 86.82n {vdd})
Vratio1 pset1  0  pwl(0 0 27.5n 0 27.52n {vdd} 52n {vdd} 52.02n 0 67.8n 0 67.82n {vdd} 86.8n {vdd} 86.82n 0)
Vratio2 pset2  0  pwl(0 0 27.5n 0 27.52n {vdd} 67.8n {vdd} 67.82n 0)
Xratio0 pset0  p0     vb 0  naiad_inv
Xratio1 pset1  p1     vb 0  naiad_inv
Xratio2 pset2  p2     vb 0  naiad_inv

* requests at 0.3 ns (loads N = 15), 27.7, 45.5, 52.2, 59.7, 68.0, 77.1 and 87.0 ns
Vreq    rset   0  pwl(0 {vdd} 0.3n {vdd} 0.32n 0 27.7n 0 27.72n {vdd} 45.5n {vdd} 45.52n 0 52.2n 0 52.22n {vdd} 59.7n {vdd} 59.72n 0 68n 0 68.02n {vdd} 77.1n {vdd} 77.12n 0 87n 0 87.02n {vdd})
Xreq    rset   n_req  vb 0  naiad_inv

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
Xdiv    fin p0 p1 p2 n_req n_ack div vdiv 0 naiad_div

* detector input, logic clock pin and the logic's n_ack input
Xpfd    div    pfd          vb 0  naiad_inv
Xlogic  0      div   logic  vb 0  naiad_dff
Xsack   n_ack  sack         vb 0  naiad_inv

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_clkb   clkb   0  {cwire}
Cw_fin    fin    0  {cwire}
Cw_p0     p0     0  {cwire}
Cw_p1     p1     0  {cwire}
Cw_p2     p2     0  {cwire}
Cw_n_req  n_req  0  {cwire}
Cw_n_ack  n_ack  0  {cwire}
Cw_div    div    0  {cwire}
Cw_pfd    pfd    0  {cwire}
Cw_logic  logic  0  {cwire}
Cw_sack   sack   0  {cwire}

.control
let tin   = 266.667e-12
let tfast = 166.667e-12
* The largest step is about a fiftieth of an input period in both runs.
tran 1p 104.5n 0 5p uic
rusage time tranpoints traniter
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

* ----------------------------------------------------------------------------
* N = 9 to 14, one period after each acknowledge
* ----------------------------------------------------------------------------
* Each start and end is set to zero first, so a failed measurement reads
* as a wrong ratio.
let s9  = 0
let e9  = 0
let s10 = 0
let e10 = 0
let s11 = 0
let e11 = 0
let s12 = 0
let e12 = 0
let s13 = 0
let e13 = 0
let s14 = 0
let e14 = 0
meas tran ack9  when v(n_ack)=$&half cross=1 td=45.5n
meas tran s9    when v(div)=$&half rise=1 td=$&ack9
meas tran e9    when v(div)=$&half rise=2 td=$&ack9
meas tran ack10 when v(n_ack)=$&half cross=1 td=52.2n
meas tran s10   when v(div)=$&half rise=1 td=$&ack10
meas tran e10   when v(div)=$&half rise=2 td=$&ack10
meas tran ack11 when v(n_ack)=$&half cross=1 td=59.7n
meas tran s11   when v(div)=$&half rise=1 td=$&ack11
meas tran e11   when v(div)=$&half rise=2 td=$&ack11
meas tran ack12 when v(n_ack)=$&half cross=1 td=68n
meas tran s12   when v(div)=$&half rise=1 td=$&ack12
meas tran e12   when v(div)=$&half rise=2 td=$&ack12
meas tran ack13 when v(n_ack)=$&half cross=1 td=77.1n
meas tran s13   when v(div)=$&half rise=1 td=$&ack13
meas tran e13   when v(div)=$&half rise=2 td=$&ack13
meas tran ack14 when v(n_ack)=$&half cross=1 td=87n
meas tran s14   when v(div)=$&half rise=1 td=$&ack14
meas tran e14   when v(div)=$&half rise=2 td=$&ack14

* ----------------------------------------------------------------------------
* Ratio errors
* ----------------------------------------------------------------------------
let ratio_errors = (abs(ratio_n15 - 15) gt 0.1) + (abs(ratio_n8 - 8) gt 0.1)
let ratio_errors = ratio_errors + (abs((e9 - s9)/tin - 9) gt 0.1)
let ratio_errors = ratio_errors + (abs((e10 - s10)/tin - 10) gt 0.1)
let ratio_errors = ratio_errors + (abs((e11 - s11)/tin - 11) gt 0.1)
let ratio_errors = ratio_errors + (abs((e12 - s12)/tin - 12) gt 0.1)
let ratio_errors = ratio_errors + (abs((e13 - s13)/tin - 13) gt 0.1)
let ratio_errors = ratio_errors + (abs((e14 - s14)/tin - 14) gt 0.1)

echo "ratio_n15 = $&ratio_n15"
echo "ratio_n8 = $&ratio_n8"
echo "n_ack_delay_ns = $&n_ack_delay_ns"
echo "ratio_after = $&ratio_after"
echo "div_power_uw = $&div_power_uw"
echo "ratio_errors = $&ratio_errors"

* ----------------------------------------------------------------------------
* 6 GHz at N = 15
* ----------------------------------------------------------------------------
alter @vclk[pulse]    = [ 0 $&top 0 20p 20p 63.333p 166.667p ]
alter @vratio0[pwl]   = [ 0 0 1 0 ]
alter @vratio1[pwl]   = [ 0 0 1 0 ]
alter @vratio2[pwl]   = [ 0 0 1 0 ]
tran 1p 17n 0 3p uic
rusage time tranpoints traniter
let half = 0.5*v(vb)[0]
meas tran req3 when v(n_req)=$&half rise=1
meas tran ld3  when v(div)=$&half fall=4 td=$&req3
meas tran f15s when v(div)=$&half rise=1 td=$&ld3
meas tran f15e when v(div)=$&half rise=3 td=$&ld3
let ratio_n15_6ghz = (f15e - f15s)/(2*tfast)
echo "ratio_n15_6ghz = $&ratio_n15_6ghz"
.endc

.end
