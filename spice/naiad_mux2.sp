* ----------------------------------------------------------------------------
* naiad_mux2.sp : static two-input multiplexer
* ----------------------------------------------------------------------------
.subckt naiad_mux2 a b sel y vdd vss

* y = b while sel is high, else a

* ----------------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------------
Npsa  selb  sel  vdd  vdd  pmos_lvt        nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two gates of load
Nnsa  selb  sel  vss  vss  nmos_lvt        nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two gates of load

* ----------------------------------------------------------------------------
* Selecting gate
* ----------------------------------------------------------------------------
Npya  up_mid  a     vdd     vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Npyb  up_mid  selb  vdd     vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Npyc  yb      b     up_mid  vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Npyd  yb      sel   up_mid  vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Nnya  yb      a     down_a  vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Nnyb  down_a  selb  vss     vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Nnyc  yb      b     down_b  vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only
Nnyd  down_b  sel   vss     vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the output inverter only

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
Npo  y  yb  vdd  vdd  pmos_lvt             nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one flop input, a period of setup to spare
Nno  y  yb  vss  vss  nmos_lvt             nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one flop input, a period of setup to spare

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_selb    selb    vss  {cwire}
Cw_up_mid  up_mid  vss  {cwire}
Cw_down_a  down_a  vss  {cwire}
Cw_down_b  down_b  vss  {cwire}
Cw_yb      yb      vss  {cwire}

.ends naiad_mux2
