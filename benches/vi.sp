V-to-I current against control voltage
* ----------------------------------------------------------------------------
* vi.sp : tuning current and gain from 0 V to vdd
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vctrl  vctrl  0  0.35
Ivi    vdd    ibias_vi  20u

* pd low for the sweep, high for the power-down case
Vpd_in pd_in  0  {vdd}
Xpd    pd_in  pd  vdd 0 naiad_inv

* ----------------------------------------------------------------------------
* Converter into the ring's diode
* ----------------------------------------------------------------------------
Xvi    vctrl itune_dut ibias_vi pd vdd 0 naiad_vi
Vsense itune itune_dut 0
Ndiode itune itune vdd vdd pmos_slvt  nfin=672  l=42n  asej={672*jarea} adej={672*jarea} psej={672*jperim} pdej={672*jperim}  delvtrand={mm*mmsig1/sqrt(672)*agauss(0,1,1)}  $ copy of the ring's tuning diode

.dc vctrl 0 {vdd} 0.01

.control
run
let itune_ua = i(vsense) * 1e6
let gain = deriv(itune_ua) / itune_ua
meas dc itune_000_ua find itune_ua at=0
meas dc itune_015_ua find itune_ua at=0.15
meas dc itune_035_ua find itune_ua at=0.35
meas dc itune_055_ua find itune_ua at=0.55
meas dc gain_min_full_per_v min gain
meas dc gain_015_per_v find gain at=0.15
meas dc gain_035_per_v find gain at=0.35
meas dc gain_055_per_v find gain at=0.55

* power-down, worst tuning current over the control range
let top = v(vdd)[0]
alter vpd_in dc=0
dc vctrl 0 $&top 0.01
let itune_pd = abs(i(vsense)) * 1e6
let itune_pd_ua = vecmax(itune_pd)
print itune_pd_ua
.endc
.end
