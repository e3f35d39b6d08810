* ----------------------------------------------------------------------------
* naiad_nor2.sp : static two-input nor
* ----------------------------------------------------------------------------
.subckt naiad_nor2 a b y vdd vss

* The fast input a takes the pmos next to y, so its edge never waits to
* charge the series node.

* ----------------------------------------------------------------------------
* Pull-up, series
* ----------------------------------------------------------------------------
Npb  up_mid  b  vdd     vdd  pmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ twice the nmos, two in series
Npa  y       a  up_mid  vdd  pmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ twice the nmos, two in series

* ----------------------------------------------------------------------------
* Pull-down, parallel
* ----------------------------------------------------------------------------
Nna  y  a  vss  vss  nmos_lvt          nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ a buffer's first stage and wire, near a kit x1
Nnb  y  b  vss  vss  nmos_lvt          nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ a buffer's first stage and wire, near a kit x1

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_up_mid  up_mid  vss  {cwire}

.ends naiad_nor2
