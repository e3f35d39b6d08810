* ----------------------------------------------------------------------------
* naiad_div23.sp : TSPC divide-by-2/3 cell
* ----------------------------------------------------------------------------
.subckt naiad_div23 fin modin p fout modout vdd vss

* Each flop stores a state that is high for one clock period only. A TSPC
* output that stays high across a rising edge dips while its middle node
* discharges, and a dip on pulse would reach the next cell as a clock.

* ----------------------------------------------------------------------------
* Count flop
* ----------------------------------------------------------------------------
* pulse <= nor(pulse, modout and p)
Npca  count_up1     pulse         vdd         vdd  pmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Npcb  count_up2     modout        count_up1   vdd  pmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Npcc  count_up2     p             count_up1   vdd  pmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Npcd  count_sample  fin           count_up2   vdd  pmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Nnca  count_sample  pulse         vss         vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ single pull-down, 2 fins suffice
Nncb  count_sample  p             count_down  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ p on top shields this node from modout
Nncc  count_down    modout        vss         vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ has a whole fin period to act
Npce  count_eval    fin           vdd         vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ precharge within half a period
Nncd  count_eval    count_sample  count_foot  vss  nmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a fast two-high discharge
Nnce  count_foot    fin           vss         vss  nmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a fast two-high discharge
Npcf  pulse         count_eval    vdd         vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ drives the buffer and two input stages
Nncf  pulse         fin           count_hold  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high output stack
Nncg  count_hold    count_eval    vss         vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high output stack

* ----------------------------------------------------------------------------
* Modulus flop
* ----------------------------------------------------------------------------
* modout <= pulse and modin
Npma  mod_up1     pulseb      vdd       vdd  pmos_lvt        nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Npmb  mod_up2     modinb      mod_up1   vdd  pmos_lvt        nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Npmc  mod_sample  fin         mod_up2   vdd  pmos_lvt        nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a three-high pull-up
Nnma  mod_sample  pulseb      vss       vss  nmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ single pull-down, 2 fins suffice
Nnmb  mod_sample  modinb      vss       vss  nmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ single pull-down, 2 fins suffice
Npmd  mod_eval    fin         vdd       vdd  pmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ precharge within half a period
Nnmc  mod_eval    mod_sample  mod_foot  vss  nmos_lvt        nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a fast two-high discharge
Nnmd  mod_foot    fin         vss       vss  nmos_lvt        nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ 3 fins for a fast two-high discharge
Npme  modout      mod_eval    vdd       vdd  pmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ drives the previous cell and the count flop
Nnme  modout      fin         mod_hold  vss  nmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high output stack
Nnmf  mod_hold    mod_eval    vss       vss  nmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-high output stack
Npmg  modinb      modin       vdd       vdd  pmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light load on the next cell
Nnmg  modinb      modin       vss       vss  nmos_lvt        nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light load on the next cell

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
Npoa  pulseb  pulse   vdd  vdd  pmos_lvt                     nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ keeps the count flop lightly loaded
Nnoa  pulseb  pulse   vss  vss  nmos_lvt                     nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ keeps the count flop lightly loaded
Npob  fout    pulseb  vdd  vdd  pmos_lvt                     nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ eight clock gates of the next cell
Nnob  fout    pulseb  vss  vss  nmos_lvt                     nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ eight clock gates of the next cell

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_count_up1     count_up1     vss  {cwire}
Cw_count_up2     count_up2     vss  {cwire}
Cw_count_sample  count_sample  vss  {cwire}
Cw_count_down    count_down    vss  {cwire}
Cw_count_eval    count_eval    vss  {cwire}
Cw_count_foot    count_foot    vss  {cwire}
Cw_count_hold    count_hold    vss  {cwire}
Cw_pulse         pulse         vss  {cwire}
Cw_mod_up1       mod_up1       vss  {cwire}
Cw_mod_up2       mod_up2       vss  {cwire}
Cw_mod_sample    mod_sample    vss  {cwire}
Cw_mod_eval      mod_eval      vss  {cwire}
Cw_mod_foot      mod_foot      vss  {cwire}
Cw_mod_hold      mod_hold      vss  {cwire}
Cw_modinb        modinb        vss  {cwire}
Cw_pulseb        pulseb        vss  {cwire}

.ends naiad_div23
