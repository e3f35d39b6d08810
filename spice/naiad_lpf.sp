* ----------------------------------------------------------------------------
* naiad_lpf.sp : second-order loop filter with vmid preset
* ----------------------------------------------------------------------------
.subckt naiad_lpf vctrl preset_en vmid vdd vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
R1  vctrl   series  {7k*rscale}
C1  series  vss     {22p*cscale}
C2  vctrl   vss     {0.37p*cscale}

* ----------------------------------------------------------------------------
* Preset gate
* ----------------------------------------------------------------------------
Npreset_n  preset_b  preset_en  vss   vss  nmos_lvt  nfin=3    asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}          delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}    $ drives the 64-fin pmos gate
Npreset_p  preset_b  preset_en  vdd   vdd  pmos_lvt  nfin=3    asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}          delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}    $ drives the 64-fin pmos gate

* At vmid each half has only vdd/2 of gate drive, so the gate is made wide
* (about 100 ohm at ss) to settle the preset within 5 mV. lvt leaks less than
* slvt for a given on resistance, and the nmos carries most of the conductance
* because it leaks less than the pmos.
Npass_n    vctrl     preset_en  vmid  vss  nmos_lvt  nfin=160  asej={160*jarea} adej={160*jarea} psej={160*jperim} pdej={160*jperim}  delvtrand={mm*mmsig1/sqrt(160)*agauss(0,1,1)}  $ 125 ohm at vmid, slow corner
Npass_p    vctrl     preset_b   vmid  vdd  pmos_lvt  nfin=64   asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}      delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}   $ 460 ohm at vmid, slow corner

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_series    series    vss  {cwire}
Cw_preset_b  preset_b  vss  {cwire}
.ends naiad_lpf
