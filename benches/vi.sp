V-to-I current against control voltage
* ----------------------------------------------------------------------------
* vi.sp : tuning current and gain from 0 V to vdd
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vctrl vctrl 0  0.35
Ivi   vdd   ibias_vi  20u

* ----------------------------------------------------------------------------
* Converter into the ring's diode
* ----------------------------------------------------------------------------
Xvi    vctrl itune_dut ibias_vi vdd 0 naiad_vi
Vsense itune itune_dut 0
Ndiode itune itune vdd vdd pmos_slvt nfin=48 l=42n delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)} $ copy of the ring's tuning diode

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
.endc
.end
