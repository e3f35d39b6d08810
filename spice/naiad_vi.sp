* ----------------------------------------------------------------------------
* naiad_vi.sp : complementary control-voltage to tuning-current converter
* ----------------------------------------------------------------------------

.subckt naiad_vi vctrl itune ibias pd vdd vss

* power-down inverter
Npd_n       pd_b       pd         vss    vss  nmos_lvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ logic only
Npd_p       pd_b       pd         vdd    vdd  pmos_lvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ logic only

* floor and offset
Nbias       ibias      ibias      vss    vss  nmos_slvt  nfin=4   l=42n  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ diode taking the 20 uA reference, wide to sit under the bias compliance
Nfloor      itune      ibias      vss    vss  nmos_slvt  nfin=4   l=42n  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ fixed share of the offset
Noffs       itune      pd_b       vss    vss  nmos_lvt   nfin=7   l=42n  delvtrand={mm*mmsig1/sqrt(7)*agauss(0,1,1)}  $ offset that tracks the tuning devices, off in power-down
Nbias_off   ibias      pd         vss    vss  nmos_lvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clamp, takes any reference left in power-down

* tuning pair
* The pmos half needs no switch: with every sink off it has no path to vss.
* The nmos half takes vctrl through a transmission gate, so power-down costs
* no headroom and no current in operation.
Ntunn       itune      tune_gate  vss    vss  nmos_lvt   nfin=2   l=42n  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ rising branch, strong above 0.3 V
Ntunp       itune      vctrl      vdd    vdd  pmos_lvt   nfin=2   l=42n  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ falling branch, strong below 0.4 V
Npass_n     tune_gate  pd_b       vctrl  vss  nmos_lvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ carries only gate charge
Npass_p     tune_gate  pd         vctrl  vdd  pmos_lvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ carries only gate charge
Ngate_off   tune_gate  pd         vss    vss  nmos_rvt   nfin=1          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clamp, rvt so that it draws little from the filter

* wire load
Cw_pd_b       pd_b       vss  {cwire}
Cw_tune_gate  tune_gate  vss  {cwire}

.ends naiad_vi
