ring oscillator at three band codes
* ----------------------------------------------------------------------------
* ring.sp : ring frequency against band code and control voltage
* ----------------------------------------------------------------------------
.include $ROOT/spice/naiad_ring.sp

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vctrl  vctrl  0  0.35
Vband0 band0  0  0
Vband1 band1  0  0
Vband2 band2  0  0
Vband3 band3  0  0
Ivi    vdd    ibias_vi    20u
Iring  vdd    ibias_ring  20u

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
Xvi    vctrl itune ibias_vi vdd 0 naiad_vi
Xring  band0 band1 band2 band3 itune ibias_ring out vdd 0 naiad_ring
Xload1 0 vdd out load1 INVx1_ASAP7_75t_R
Xload2 0 vdd out load2 INVx1_ASAP7_75t_R

.ic v(xring.ring1)=0
.option method=trap

.control
* lowest band
tran 2p 8n 0 2p
meas tran t_b00_low_a when v(out)=0.35 rise=4
meas tran t_b00_low_b when v(out)=0.35 rise=10
let f_b00_v015_ghz = 6 / (t_b00_low_b - t_b00_low_a) / 1e9
print f_b00_v015_ghz
alter vctrl dc=0.55
tran 2p 8n 0 2p
meas tran t_b00_high_a when v(out)=0.35 rise=4
meas tran t_b00_high_b when v(out)=0.35 rise=10
let f_b00_v055_ghz = 6 / (t_b00_high_b - t_b00_high_a) / 1e9
print f_b00_v055_ghz

* middle band
alter vband0 dc=0.7
alter vband1 dc=0.7
alter vband2 dc=0.7
alter vctrl dc=0.35
tran 2p 8n 0 2p
meas tran t_b07_mid_a when v(out)=0.35 rise=4
meas tran t_b07_mid_b when v(out)=0.35 rise=10
let f_b07_v035_ghz = 6 / (t_b07_mid_b - t_b07_mid_a) / 1e9
print f_b07_v035_ghz

* highest band
alter vband3 dc=0.7
alter vctrl dc=0.15
tran 2p 8n 0 2p
meas tran t_b15_low_a when v(out)=0.35 rise=4
meas tran t_b15_low_b when v(out)=0.35 rise=10
let f_b15_v015_ghz = 6 / (t_b15_low_b - t_b15_low_a) / 1e9
print f_b15_v015_ghz
alter vctrl dc=0.55
tran 2p 8n 0 2p
meas tran t_b15_high_a when v(out)=0.35 rise=4
meas tran t_b15_high_b when v(out)=0.35 rise=10
let f_b15_v055_ghz = 6 / (t_b15_high_b - t_b15_high_a) / 1e9
print f_b15_v055_ghz
let supply_ua = -mean(i(vdd)) * 1e6
print supply_ua

.endc
.end
