ring oscillator at three band codes
* ----------------------------------------------------------------------------
* ring.sp : ring frequency by band and control, and power-down
* ----------------------------------------------------------------------------
.include $ROOT/spice/naiad_ring.sp

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vctrl     vctrl     0  0.15
Vband0    band0     0  0
Vband1    band1     0  0
Vband2    band2     0  0
Vband3    band3     0  0

* The bias has its own supply, so that supply_ua is the ring's and the V-to-I's.
Vdd_bias  vdd_bias  0  {vdd}

* pd low, high for the power-down run
Vpd_in    pd_in     0  {vdd}
Xpd       pd_in     pd  vdd 0 naiad_inv

* bias
Xbias     ibias_cp ibias_vi ibias_ring vmid pd vdd_bias 0 naiad_bias
Ncp_load  ibias_cp  ibias_cp  0 0 nmos_lvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  $ as the pump's input diode
Cw_vmid   vmid      0  {cwire}
Cw_pd     pd        0  {cwire}

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
Xvi       vctrl itune ibias_vi pd vdd 0 naiad_vi
Xring     band0 band1 band2 band3 itune ibias_ring pd out vdd 0 naiad_ring

* the divider's and the output buffer's input inverters
Xload1    out  load1  vdd 0 naiad_inv
Xload2    out  load2  vdd 0 naiad_inv
Cw_itune       itune       0  {cwire}
Cw_out         out         0  {cwire}
Cw_ibias_vi    ibias_vi    0  {cwire}
Cw_ibias_ring  ibias_ring  0  {cwire}

.ic v(xring.ring1)=0

* The bypass timers' latch nodes start at their settled rail. Left free, they
* stopped the operating point at ff.
.ic v(xvi.wake)={vdd} v(xring.wake)={vdd}
.option method=trap rshunt=1e10

* At a 2 ps maximum step most runs stopped with a time step too small at a
* ring edge, naming pd. A 1 ps step runs clean.

.control
set num_threads=1

* lowest band
tran 1p 8n 0 1p
meas tran t_b00_low_a when v(out)=0.35 rise=4
meas tran t_b00_low_b when v(out)=0.35 rise=10
let f_b00_v015_ghz = 6 / (t_b00_low_b - t_b00_low_a) / 1e9
print f_b00_v015_ghz
alter vctrl dc=0.55
tran 1p 8n 0 1p
meas tran t_b00_high_a when v(out)=0.35 rise=4
meas tran t_b00_high_b when v(out)=0.35 rise=10
let f_b00_v055_ghz = 6 / (t_b00_high_b - t_b00_high_a) / 1e9
print f_b00_v055_ghz

* middle band
alter vband0 dc=0.7
alter vband1 dc=0.7
alter vband2 dc=0.7
alter vctrl dc=0.35
tran 1p 8n 0 1p
meas tran t_b07_mid_a when v(out)=0.35 rise=4
meas tran t_b07_mid_b when v(out)=0.35 rise=10
let f_b07_v035_ghz = 6 / (t_b07_mid_b - t_b07_mid_a) / 1e9
print f_b07_v035_ghz

* highest band
alter vband3 dc=0.7
alter vctrl dc=0.15
tran 1p 8n 0 1p
meas tran t_b15_low_a when v(out)=0.35 rise=4
meas tran t_b15_low_b when v(out)=0.35 rise=10
let f_b15_v015_ghz = 6 / (t_b15_low_b - t_b15_low_a) / 1e9
print f_b15_v015_ghz
alter vctrl dc=0.55
tran 1p 8n 0 1p
meas tran t_b15_high_a when v(out)=0.35 rise=4
meas tran t_b15_high_b when v(out)=0.35 rise=10
let f_b15_v055_ghz = 6 / (t_b15_high_b - t_b15_high_a) / 1e9
print f_b15_v055_ghz
let supply_ua = -mean(i(vdd)) * 1e6
print supply_ua

* power-down, highest band with vctrl at vdd, where the V-to-I leaks most
let top = v(vdd)[0]
alter vctrl dc=$&top
alter vpd_in dc=0
tran 1p 8n 0 1p
let half = 0.5 * v(vdd)[0]
let samples = length(time)
let above = v(out) gt half
let late = time gt 1n
let toggled = abs(above[1,samples-1] - above[0,samples-2]) * late[1,samples-1]
let pd_edges = mean(toggled) * (samples-1)
meas tran pd_supply avg i(vdd) from=1n to=8n
let pd_supply_ua = -pd_supply * 1e6
print pd_edges pd_supply_ua

.endc
.end
