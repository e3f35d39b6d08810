* ----------------------------------------------------------------------------
* naiad_ring.sp : five-stage banded ring with starving mirrors
* ----------------------------------------------------------------------------

.subckt naiad_ring band0 band1 band2 band3 itune ibias out vdd vss

* starving mirrors
Ndiop    itune  itune  vdd    vdd  pmos_slvt  nfin=48  l=42n   delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)} $ diode taking the tuning current
Nmirp    nbias  itune  vdd    vdd  pmos_slvt  nfin=12  l=42n   delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)} $ copies the tuning current to the nmos side
Ndion    nbias  nbias  vss    vss  nmos_slvt  nfin=6   l=42n   delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)} $ diode for the pull-down starving devices
Ndiof    ibias  ibias  vss    vss  nmos_slvt  nfin=4   l=42n   delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ takes the 20 uA floor current, wide to sit under the bias compliance
Nfloor   itune  ibias  vss    vss  nmos_slvt  nfin=4   l=42n   delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ floor current keeps the ring running at zero tuning

* band code inversion
Nbkp0    bank0  band0  vdd    vdd  pmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkn0    bank0  band0  vss    vss  nmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkp1    bank1  band1  vdd    vdd  pmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkn1    bank1  band1  vss    vss  nmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkp2    bank2  band2  vdd    vdd  pmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkn2    bank2  band2  vss    vss  nmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkp3    bank3  band3  vdd    vdd  pmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic
Nbkn3    bank3  band3  vss    vss  nmos_rvt   nfin=1           delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)} $ static logic

* five stages
Xstage1 ring5 ring1 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage2 ring1 ring2 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage3 ring2 ring3 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage4 ring3 ring4 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage
Xstage5 ring4 ring5 bank0 bank1 bank2 bank3 itune nbias vdd vss naiad_ring_stage

* output tap
Ntap1p   tap    ring5  vdd    vdd  pmos_slvt  nfin=2           delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ light load on the ring node
Ntap1n   tap    ring5  vss    vss  nmos_slvt  nfin=2           delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ light load on the ring node
Ntap2p   out    tap    vdd    vdd  pmos_slvt  nfin=4           delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ drives the divider and output buffer
Ntap2n   out    tap    vss    vss  nmos_slvt  nfin=3           delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)} $ drives the divider and output buffer

* wire load
Cw_nbias  nbias  vss {cwire}
Cw_bank0  bank0  vss {cwire}
Cw_bank1  bank1  vss {cwire}
Cw_bank2  bank2  vss {cwire}
Cw_bank3  bank3  vss {cwire}
Cw_ring1  ring1  vss {cwire}
Cw_ring2  ring2  vss {cwire}
Cw_ring3  ring3  vss {cwire}
Cw_ring4  ring4  vss {cwire}
Cw_ring5  ring5  vss {cwire}
Cw_tap    tap    vss {cwire}

.ends naiad_ring
