* ----------------------------------------------------------------------------
* naiad_vi.sp : complementary control-voltage to tuning-current converter
* ----------------------------------------------------------------------------

.subckt naiad_vi vctrl itune ibias pd vdd vss

* power-down inverter
Npd_n            pd_b       pd         vss        vss        nmos_lvt   nfin=4           asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ charges the offset filter through its bypass
Npd_p            pd_b       pd         vdd        vdd        pmos_lvt   nfin=4           asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ charges the offset filter through its bypass

* floor and offset
Nbias            ibias      ibias      vss        vss        nmos_slvt  nfin=4   l=42n   asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ diode taking the 20 uA reference, wide to sit under the bias compliance
Nfloor           itune      floor      vss        vss        nmos_slvt  nfin=56  l=42n   asej={56*jarea} adej={56*jarea} psej={56*jperim} pdej={56*jperim}  delvtrand={mm*mmsig1/sqrt(56)*agauss(0,1,1)}  $ x14 with the ring, fixed share of the offset
Noffs            itune      offset     vss        vss        nmos_lvt   nfin=98  l=42n   asej={98*jarea} adej={98*jarea} psej={98*jperim} pdej={98*jperim}  delvtrand={mm*mmsig1/sqrt(98)*agauss(0,1,1)}  $ x14 with the ring, offset that tracks the tuning devices
Nbias_off        ibias      pd         vss        vss        nmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ clamp, takes any reference left in power-down

* floor and offset gate filters
* The floor copies the bias core's noise and the offset the noise of the
* pd_b driver, so both gates are filtered at 80 kHz, well under the loop
* bandwidth. The bypass shorts each resistor in power-down and for about
* 170 ns after its release, so the gates follow the bias through its start
* and the offset turns off at once in power-down.
Rfloor           ibias      floor      {1meg*rscale}
Cfloor           floor      vss        {2p*cscale}
Roffset          pd_b       offset     {1meg*rscale}
Coffset          offset     vss        {2p*cscale}
Nfloor_bypass_n  floor      bypass     ibias      vss        nmos_lvt   nfin=2           asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ switch
Nfloor_bypass_p  floor      bypass_b   ibias      vdd        pmos_lvt   nfin=2           asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ switch
Noffset_bypass_n offset     bypass     pd_b       vss        nmos_lvt   nfin=2           asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ switch
Noffset_bypass_p offset     bypass_b   pd_b       vdd        pmos_lvt   nfin=2           asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ switch

* bypass timer
Rwake            pd_b       wake       {1meg*rscale}
Cwake            wake       vss        {0.25p*cscale}
Nwake_clear      wake       pd         vss        vss        nmos_lvt   nfin=2           asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ resets the timer in power-down
Nwake_snap       wake       bypass     vdd        vdd        pmos_lvt   nfin=1   l=336n  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ latches wake high once it trips
Nbypass_p        bypass     wake       vdd        vdd        pmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ logic only
Nbypass_n        bypass     wake       vss        vss        nmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ logic only
Nbypass_b_p      bypass_b   bypass     vdd        vdd        pmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ logic only
Nbypass_b_n      bypass_b   bypass     vss        vss        nmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ logic only

* tuning pair
* The pmos half needs no switch: with every sink off it has no path to vss.
* The nmos half takes vctrl through a transmission gate, so power-down costs
* no headroom and no current in operation.
Ntunn            itune      tune_gate  vss        vss        nmos_lvt   nfin=35  l=42n   asej={35*jarea} adej={35*jarea} psej={35*jperim} pdej={35*jperim}  delvtrand={mm*mmsig1/sqrt(35)*agauss(0,1,1)}  $ rising branch, strong above 0.3 V, sized with Ntunp to hold Kvco/f near 0.4 to 0.7 /V
Ntunp            itune      vctrl      vdd        vdd        pmos_lvt   nfin=37  l=42n   asej={37*jarea} adej={37*jarea} psej={37*jperim} pdej={37*jperim}  delvtrand={mm*mmsig1/sqrt(37)*agauss(0,1,1)}  $ falling branch, strong below 0.4 V, lifts the low-end gain and lowers the bottom band at ff
Npass_n          tune_gate  pd_b       vctrl      vss        nmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ carries only gate charge
Npass_p          tune_gate  pd         vctrl      vdd        pmos_lvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ carries only gate charge
Ngate_off        tune_gate  pd         vss        vss        nmos_rvt   nfin=1           asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}      delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}   $ clamp, rvt so that it draws little from the filter

* wire load
Cw_pd_b          pd_b       vss        {cwire}
Cw_tune_gate     tune_gate  vss        {cwire}
Cw_floor         floor      vss        {cwire}
Cw_offset        offset     vss        {cwire}
Cw_wake          wake       vss        {cwire}
Cw_bypass        bypass     vss        {cwire}
Cw_bypass_b      bypass_b   vss        {cwire}

.ends naiad_vi
