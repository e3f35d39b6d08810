* ----------------------------------------------------------------------------
* naiad_xor2.sp : static two-input exclusive or
* ----------------------------------------------------------------------------
.subckt naiad_xor2 a b y vdd vss

* y = not(a and b or ab and bb)

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
Npia  ab  a  vdd  vdd  pmos_lvt                  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one 2-fin gate pair, timing is not critical
Nnia  ab  a  vss  vss  nmos_lvt                  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one 2-fin gate pair, timing is not critical
Npib  bb  b  vdd  vdd  pmos_lvt                  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one 2-fin gate pair, timing is not critical
Nnib  bb  b  vss  vss  nmos_lvt                  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one 2-fin gate pair, timing is not critical

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
Npya  up_mid      a   vdd         vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-up into three mux selects
Npyb  up_mid      b   vdd         vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-up into three mux selects
Npyc  y           ab  up_mid      vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-up into three mux selects
Npyd  y           bb  up_mid      vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-up into three mux selects
Nnya  y           a   down_same   vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-down into three mux selects
Nnyb  down_same   b   vss         vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-down into three mux selects
Nnyc  y           ab  down_other  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-down into three mux selects
Nnyd  down_other  bb  vss         vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high pull-down into three mux selects

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_ab          ab          vss  {cwire}
Cw_bb          bb          vss  {cwire}
Cw_up_mid      up_mid      vss  {cwire}
Cw_down_same   down_same   vss  {cwire}
Cw_down_other  down_other  vss  {cwire}

.ends naiad_xor2
