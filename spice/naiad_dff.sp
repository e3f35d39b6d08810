* ----------------------------------------------------------------------------
* naiad_dff.sp : static positive-edge master-slave flip-flop
* ----------------------------------------------------------------------------
.subckt naiad_dff d clk q vdd vss

* The slave's clocked inverter takes the master node itself, with no
* inverter between. While clkb and clkbb overlap, both latches then pull
* the same way and a change on d cannot race through.

* ----------------------------------------------------------------------------
* Clock pair
* ----------------------------------------------------------------------------
Npka  clkb   clk   vdd  vdd  pmos_lvt                             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ four clock gates and the second inverter, sharp edges keep the overlap short
Nnka  clkb   clk   vss  vss  nmos_lvt                             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ four clock gates and the second inverter, sharp edges keep the overlap short
Npkb  clkbb  clkb  vdd  vdd  pmos_lvt                             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ as strong as clkb, so the two phases cross together
Nnkb  clkbb  clkb  vss  vss  nmos_lvt                             nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ as strong as clkb, so the two phases cross together

* ----------------------------------------------------------------------------
* Master latch, open while clk is low
* ----------------------------------------------------------------------------
Npia  db                d        vdd               vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one gate pair on d, a divided period of setup to spare
Nnia  db                d        vss               vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ one gate pair on d, a divided period of setup to spare
Npma  master_up         db       vdd               vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, the master node carries two gate pairs
Npmb  master            clkbb    master_up         vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nnmb  master            clkb     master_down       vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nnma  master_down       db       vss               vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, the master node carries two gate pairs
Npmc  masterb           master   vdd               vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the keeper alone
Nnmc  masterb           master   vss               vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ drives the keeper alone
Npmd  master_keep_up    masterb  vdd               vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Npme  master            clkb     master_keep_up    vdd  pmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnme  master            clkbb    master_keep_down  vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnmd  master_keep_down  masterb  vss               vss  nmos_lvt  nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives

* ----------------------------------------------------------------------------
* Slave latch, open while clk is high
* ----------------------------------------------------------------------------
Npsa  slave_up         master   vdd              vdd  pmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, the slave node carries one 2-fin gate pair
Npsb  slave            clkb     slave_up         vdd  pmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nnsb  slave            clkbb    slave_down       vss  nmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ clock next to the output limits charge sharing
Nnsa  slave_down       master   vss              vss  nmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, the slave node carries one 2-fin gate pair
Npsc  q                slave    vdd              vdd  pmos_lvt    nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ a 2/3 cell's p input, a mux input and wire
Nnsc  q                slave    vss              vss  nmos_lvt    nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ a 2/3 cell's p input, a mux input and wire
Npsd  slave_keep_up    q        vdd              vdd  pmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Npse  slave            clkbb    slave_keep_up    vdd  pmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnse  slave            clkb     slave_keep_down  vss  nmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives
Nnsd  slave_keep_down  q        vss              vss  nmos_lvt    nfin=1  asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum keeper, off while the input drives

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_clkb              clkb              vss  {cwire}
Cw_clkbb             clkbb             vss  {cwire}
Cw_db                db                vss  {cwire}
Cw_master_up         master_up         vss  {cwire}
Cw_master_down       master_down       vss  {cwire}
Cw_master            master            vss  {cwire}
Cw_masterb           masterb           vss  {cwire}
Cw_master_keep_up    master_keep_up    vss  {cwire}
Cw_master_keep_down  master_keep_down  vss  {cwire}
Cw_slave_up          slave_up          vss  {cwire}
Cw_slave_down        slave_down        vss  {cwire}
Cw_slave             slave             vss  {cwire}
Cw_slave_keep_up     slave_keep_up     vss  {cwire}
Cw_slave_keep_down   slave_keep_down   vss  {cwire}

.ends naiad_dff
