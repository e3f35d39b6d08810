* ----------------------------------------------------------------------------
* naiad_ring_stage.sp : current-starved inverter with its band capacitors
* ----------------------------------------------------------------------------

.subckt naiad_ring_stage in out bank0 bank1 bank2 bank3 pbias nbias vdd vss

* starved inverter
Nstp     top    pbias  vdd    vdd  pmos_slvt  nfin=168  l=42n  asej={168*jarea} adej={168*jarea} psej={168*jperim} pdej={168*jperim}  delvtrand={mm*mmsig1/sqrt(168)*agauss(0,1,1)}  $ x14 for the jitter row: charge a cycle, with the ring's diode
Ninp     out    in     top    vdd  pmos_slvt  nfin=168         asej={168*jarea} adej={168*jarea} psej={168*jperim} pdej={168*jperim}  delvtrand={mm*mmsig1/sqrt(168)*agauss(0,1,1)}  $ x14 with the starving device, twice its strength
Ninn     out    in     bot    vss  nmos_slvt  nfin=84          asej={84*jarea} adej={84*jarea} psej={84*jperim} pdej={84*jperim}      delvtrand={mm*mmsig1/sqrt(84)*agauss(0,1,1)}   $ x14 with the starving device, twice its strength
Nstn     bot    nbias  vss    vss  nmos_slvt  nfin=84   l=42n  asej={84*jarea} adej={84*jarea} psej={84*jperim} pdej={84*jperim}      delvtrand={mm*mmsig1/sqrt(84)*agauss(0,1,1)}   $ x14 for the jitter row, matches the pull-up current

* band capacitors, a high bit connects its share
* A switched-off capacitor is parked at vdd rather than left floating. A
* floating plate charged slowly through the switch's leakage and moved the
* frequency by 2 % over the first 3 ns of a run.
* The capacitors are super-low-threshold, so their channel inverts over more
* of the swing. That lowers band 0 by 8 to 9 %, while the off-state overlap,
* which sets band 15, is the same as for a low-threshold device.
Ncap0    x0     out    x0     vss  nmos_slvt  nfin=84   l=42n  asej={84*jarea} adej={84*jarea} psej={84*jperim} pdej={84*jperim}      delvtrand={mm*mmsig1/sqrt(84)*agauss(0,1,1)}   $ x14 with the stage current, weight 1
Nsw0     x0     bank0  vss    vss  nmos_lvt   nfin=42          asej={42*jarea} adej={42*jarea} psej={42*jperim} pdej={42*jperim}      delvtrand={mm*mmsig1/sqrt(42)*agauss(0,1,1)}   $ x14 with its capacitor, weight 1
Npark0   x0     bank0  vdd    vdd  pmos_lvt   nfin=14          asej={14*jarea} adej={14*jarea} psej={14*jperim} pdej={14*jperim}      delvtrand={mm*mmsig1/sqrt(14)*agauss(0,1,1)}   $ x14 with its switch's leakage
Ncap1    x1     out    x1     vss  nmos_slvt  nfin=168  l=42n  asej={168*jarea} adej={168*jarea} psej={168*jperim} pdej={168*jperim}  delvtrand={mm*mmsig1/sqrt(168)*agauss(0,1,1)}  $ x14 with the stage current, weight 2
Nsw1     x1     bank1  vss    vss  nmos_lvt   nfin=84          asej={84*jarea} adej={84*jarea} psej={84*jperim} pdej={84*jperim}      delvtrand={mm*mmsig1/sqrt(84)*agauss(0,1,1)}   $ x14 with its capacitor, weight 2
Npark1   x1     bank1  vdd    vdd  pmos_lvt   nfin=14          asej={14*jarea} adej={14*jarea} psej={14*jperim} pdej={14*jperim}      delvtrand={mm*mmsig1/sqrt(14)*agauss(0,1,1)}   $ x14 with its switch's leakage
Ncap2    x2     out    x2     vss  nmos_slvt  nfin=336  l=42n  asej={336*jarea} adej={336*jarea} psej={336*jperim} pdej={336*jperim}  delvtrand={mm*mmsig1/sqrt(336)*agauss(0,1,1)}  $ x14 with the stage current, weight 4
Nsw2     x2     bank2  vss    vss  nmos_lvt   nfin=168         asej={168*jarea} adej={168*jarea} psej={168*jperim} pdej={168*jperim}  delvtrand={mm*mmsig1/sqrt(168)*agauss(0,1,1)}  $ x14 with its capacitor, weight 4
Npark2   x2     bank2  vdd    vdd  pmos_lvt   nfin=14          asej={14*jarea} adej={14*jarea} psej={14*jperim} pdej={14*jperim}      delvtrand={mm*mmsig1/sqrt(14)*agauss(0,1,1)}   $ x14 with its switch's leakage
Ncap3    x3     out    x3     vss  nmos_slvt  nfin=672  l=42n  asej={672*jarea} adej={672*jarea} psej={672*jperim} pdej={672*jperim}  delvtrand={mm*mmsig1/sqrt(672)*agauss(0,1,1)}  $ x14 with the stage current, weight 8
Nsw3     x3     bank3  vss    vss  nmos_lvt   nfin=336         asej={336*jarea} adej={336*jarea} psej={336*jperim} pdej={336*jperim}  delvtrand={mm*mmsig1/sqrt(336)*agauss(0,1,1)}  $ x14 with its capacitor, weight 8
Npark3   x3     bank3  vdd    vdd  pmos_lvt   nfin=14          asej={14*jarea} adej={14*jarea} psej={14*jperim} pdej={14*jperim}      delvtrand={mm*mmsig1/sqrt(14)*agauss(0,1,1)}   $ x14 with its switch's leakage

* wire load
Cw_top    top    vss {cwire}
Cw_bot    bot    vss {cwire}
Cw_x0     x0     vss {cwire}
Cw_x1     x1     vss {cwire}
Cw_x2     x2     vss {cwire}
Cw_x3     x3     vss {cwire}

.ends naiad_ring_stage
