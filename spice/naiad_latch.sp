* ----------------------------------------------------------------------------
* naiad_latch.sp : static inverting latch, open while clk is high
* ----------------------------------------------------------------------------
.subckt naiad_latch d clk qb vdd vss

* qb is the clocked inverter's own node, one stage from d, because the
* gate's enable path has under half a ring period from the flop's clock.

* ----------------------------------------------------------------------------
* Clock pair
* ----------------------------------------------------------------------------
Npka  clkb   clk   vdd  vdd  pmos_lvt             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two clock gates and the second inverter, as in the flop
Nnka  clkb   clk   vss  vss  nmos_lvt             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two clock gates and the second inverter, as in the flop
Npkb  clkbb  clkb  vdd  vdd  pmos_lvt             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ as strong as clkb, so the two phases cross together
Nnkb  clkbb  clkb  vss  vss  nmos_lvt             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ as strong as clkb, so the two phases cross together

* ----------------------------------------------------------------------------
* Clocked inverter
* ----------------------------------------------------------------------------
Npda  pass_up    d      vdd        vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ drives a nor input and the keeper, two in series
Npdb  qb         clkb   pass_up    vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nndb  qb         clkbb  pass_down  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nnda  pass_down  d      vss        vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ drives a nor input and the keeper, two in series

* ----------------------------------------------------------------------------
* Keeper, closed while clk is low
* ----------------------------------------------------------------------------
Npsc  state      qb     vdd        vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the keeper only
Nnsc  state      qb     vss        vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the keeper only
Npsd  keep_up    state  vdd        vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Npse  qb         clkbb  keep_up    vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnse  qb         clkb   keep_down  vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnsd  keep_down  state  vss        vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_clkb       clkb       vss  {cwire}
Cw_clkbb      clkbb      vss  {cwire}
Cw_pass_up    pass_up    vss  {cwire}
Cw_pass_down  pass_down  vss  {cwire}
Cw_state      state      vss  {cwire}
Cw_keep_up    keep_up    vss  {cwire}
Cw_keep_down  keep_down  vss  {cwire}

.ends naiad_latch
