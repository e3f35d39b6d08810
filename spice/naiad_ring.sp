* ----------------------------------------------------------------------------
* naiad_ring.sp : five-stage banded ring with starving mirrors
* ----------------------------------------------------------------------------

.subckt naiad_ring band0 band1 band2 band3 itune ibias pd out vdd vss

* starving mirrors
Ndiop            itune      itune      vdd        vdd        pmos_slvt  nfin=588  l=42n   asej={588*jarea} adej={588*jarea} psej={588*jperim} pdej={588*jperim}  delvtrand={mm*mmsig1/sqrt(588)*agauss(0,1,1)}  $ 2/7 of the tuning current to each stage, for the top band at ss
Nmirp            nbias      itune      vdd        vdd        pmos_slvt  nfin=168  l=42n   asej={168*jarea} adej={168*jarea} psej={168*jperim} pdej={168*jperim}  delvtrand={mm*mmsig1/sqrt(168)*agauss(0,1,1)}  $ x14 with the stages, copies to the nmos side
Ndion            nbias      nbias      vss        vss        nmos_slvt  nfin=84   l=42n   asej={84*jarea} adej={84*jarea} psej={84*jperim} pdej={84*jperim}      delvtrand={mm*mmsig1/sqrt(84)*agauss(0,1,1)}   $ x14 with the stages, pull-down diode
Ndiof            ibias      ibias      vss        vss        nmos_slvt  nfin=4    l=42n   asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}          delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}    $ takes the 20 uA floor current, wide to sit under the bias compliance
Nfloor           itune      floor      vss        vss        nmos_slvt  nfin=56   l=42n   asej={56*jarea} adej={56*jarea} psej={56*jperim} pdej={56*jperim}      delvtrand={mm*mmsig1/sqrt(56)*agauss(0,1,1)}   $ x14 with the stages, 280 uA floor at zero tuning

* floor gate filter
* The floor copies the bias core's noise near the loop bandwidth, so its
* gate is filtered at 80 kHz. The bypass shorts the resistor while the
* bias is absent and for about 170 ns after it appears, so the filter
* tracks the bias through its start instead of taking microseconds.
Rfloor           ibias      floor      {1meg*rscale}
Cfloor           floor      vss        {2p*cscale}
Nfloor_bypass_n  floor      bypass     ibias      vss        nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ switch
Nfloor_bypass_p  floor      bypass_b   ibias      vdd        pmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ switch

* bias presence and bypass timer
* The skewed inverter reads the floor diode. Its pull-up is long so that
* it draws about a microamp once the bias runs.
Nsense           idle       ibias      vss        vss        nmos_slvt  nfin=4    l=42n   asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}          delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}    $ on at the floor diode's voltage
Nsense_load      idle       vss        vdd        vdd        pmos_lvt   nfin=1    l=336n  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ weak pull-up, holds idle high without bias
Nidle_p          running    idle       vdd        vdd        pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Nidle_n          running    idle       vss        vss        nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Rwake            running    wake       {1meg*rscale}
Cwake            wake       vss        {0.25p*cscale}
Nwake_clear      wake       idle       vss        vss        nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ resets the timer without bias
Nwake_snap       wake       bypass     running    vdd        pmos_lvt   nfin=1    l=336n  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ latches wake high once it trips
Nbypass_p        bypass     wake       vdd        vdd        pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Nbypass_n        bypass     wake       vss        vss        nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Nbypass_b_p      bypass_b   bypass     vdd        vdd        pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Nbypass_b_n      bypass_b   bypass     vss        vss        nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only

* power-down
* The V-to-I's gate filters keep sinking from itune for tens of nanoseconds
* after pd, so pd stops the nmos starving devices directly. The floor diode
* is clamped and the timer cleared, so the floor filter drains through its
* bypass and the timer restarts at every release.
Noff_nbias       nbias      pd         vss        vss        nmos_lvt   nfin=96           asej={96*jarea} adej={96*jarea} psej={96*jperim} pdej={96*jperim}      delvtrand={mm*mmsig1/sqrt(96)*agauss(0,1,1)}   $ clamp, holds nbias near 50 mV against the mirror's current while itune drains
Noff_ibias       ibias      pd         vss        vss        nmos_lvt   nfin=4            asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}          delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}    $ clamp, as wide as the floor diode
Nwake_off        wake       pd         vss        vss        nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ resets the timer in power-down, as Nwake_clear

* band code inversion
Nbkp0            bank0      band0      vdd        vdd        pmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkn0            bank0      band0      vss        vss        nmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkp1            bank1      band1      vdd        vdd        pmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkn1            bank1      band1      vss        vss        nmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkp2            bank2      band2      vdd        vdd        pmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkn2            bank2      band2      vss        vss        nmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkp3            bank3      band3      vdd        vdd        pmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic
Nbkn3            bank3      band3      vss        vss        nmos_rvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ static logic

* five stages
Xstage1 ring5 ring1 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage2 ring1 ring2 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage3 ring2 ring3 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage4 ring3 ring4 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage5 ring4 ring5 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage

* output tap
* The first inverter is a nor with pd. A stopped ring can leave ring5 near
* the tap's threshold, where leakage would move out slowly through it.
Ntap_on          tap_top    pd         vdd        vdd        pmos_slvt  nfin=8            asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}          delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}    $ four times the pull-up below it, so the tap's edge barely slows
Ntap1p           tap        ring5      tap_top    vdd        pmos_slvt  nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ light load on the ring node
Ntap1n           tap        ring5      vss        vss        nmos_slvt  nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ light load on the ring node
Ntap_off         tap        pd         vss        vss        nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ holds the tap low in power-down, so out stays high
Ntap2p           out        tap        vdd        vdd        pmos_slvt  nfin=4            asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}          delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}    $ drives the divider and output buffer
Ntap2n           out        tap        vss        vss        nmos_slvt  nfin=3            asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}          delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}    $ drives the divider and output buffer

* wire load
Cw_nbias         nbias      vss        {cwire}
Cw_floor         floor      vss        {cwire}
Cw_idle          idle       vss        {cwire}
Cw_running       running    vss        {cwire}
Cw_wake          wake       vss        {cwire}
Cw_bypass        bypass     vss        {cwire}
Cw_bypass_b      bypass_b   vss        {cwire}
Cw_bank0         bank0      vss        {cwire}
Cw_bank1         bank1      vss        {cwire}
Cw_bank2         bank2      vss        {cwire}
Cw_bank3         bank3      vss        {cwire}
Cw_ring1         ring1      vss        {cwire}
Cw_ring2         ring2      vss        {cwire}
Cw_ring3         ring3      vss        {cwire}
Cw_ring4         ring4      vss        {cwire}
Cw_ring5         ring5      vss        {cwire}
Cw_tap           tap        vss        {cwire}
Cw_tap_top       tap_top    vss        {cwire}

.ends naiad_ring
