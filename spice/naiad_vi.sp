* ----------------------------------------------------------------------------
* naiad_vi.sp : complementary control-voltage to tuning-current converter
* ----------------------------------------------------------------------------

.subckt naiad_vi vctrl itune ibias vdd vss

Nbias    ibias  ibias  vss    vss  nmos_slvt  nfin=4   l=42n   delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ diode taking the 20 uA reference, wide to sit under the bias compliance
Nfloor   itune  ibias  vss    vss  nmos_slvt  nfin=4   l=42n   delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ fixed share of the offset
Noffs    itune  vdd    vss    vss  nmos_lvt   nfin=7   l=42n   delvtrand={mm*mmsig1/sqrt(7)*agauss(0,1,1)} $ offset that tracks the tuning devices
Ntunn    itune  vctrl  vss    vss  nmos_lvt   nfin=2   l=42n   delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ rising branch, strong above 0.3 V
Ntunp    itune  vctrl  vdd    vdd  pmos_lvt   nfin=2   l=42n   delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ falling branch, strong below 0.4 V

.ends naiad_vi
