* ----------------------------------------------------------------------------
* naiad_div.sp : programmable divider with its ratio retimer
* ----------------------------------------------------------------------------
.subckt naiad_div fin p0 p1 p2 n_req n_ack div vdd vss

* ----------------------------------------------------------------------------
* Divider chain
* ----------------------------------------------------------------------------
Xcell0 fin   mod1 held0 fout0 mod0 vdd vss naiad_div23
Xcell1 fout0 mod2 held1 fout1 mod1 vdd vss naiad_div23
Xcell2 fout1 vdd  held2 fout2 mod2 vdd vss naiad_div23

* ----------------------------------------------------------------------------
* Output and retimer clock
* ----------------------------------------------------------------------------
Npda  divb    fout2  vdd  vdd  pmos_lvt  nfin=2  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ light load on the last cell
Nnda  divb    fout2  vss  vss  nmos_lvt  nfin=2  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)} $ light load on the last cell
Npdb  div     divb   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ detector input, logic clock and wire
Nndb  div     divb   vss  vss  nmos_lvt  nfin=4  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)} $ detector input, logic clock and wire
Npdc  retime  fout2  vdd  vdd  pmos_lvt  nfin=3  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)} $ six flop clock pins
Nndc  retime  fout2  vss  vss  nmos_lvt  nfin=3  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)} $ six flop clock pins

* ----------------------------------------------------------------------------
* Request synchroniser and acknowledge
* ----------------------------------------------------------------------------
* The retimer runs on the falling edge of div, four input periods into each
* divided cycle. A cell acts on its p bit only at the edge that ends its
* modout pulse, eight or more input periods into the cycle, so the held bits
* settle four periods clear of any sampling edge and a new ratio governs a
* whole cycle.
Xsync1  vss vdd retime n_req  req1b  DFFHQNx1_ASAP7_75t_R
Xsync2  vss vdd retime req1b  req2   DFFHQNx1_ASAP7_75t_R
Xack    vss vdd retime req2   ackb   DFFHQNx1_ASAP7_75t_R
Xackout vss vdd ackb   n_ack         INVx1_ASAP7_75t_R

Xloadb  vss vdd req2   ackb   loadb  XOR2xp5_ASAP7_75t_R
Xload   vss vdd loadb  load          INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Held ratio
* ----------------------------------------------------------------------------
* There is no reset, so the held ratio is undefined at power-up until the
* first request has been acknowledged.
Xnext0  vss vdd load p0 held0 loadb next0b  AOI22xp5_ASAP7_75t_R
Xnext1  vss vdd load p1 held1 loadb next1b  AOI22xp5_ASAP7_75t_R
Xnext2  vss vdd load p2 held2 loadb next2b  AOI22xp5_ASAP7_75t_R
Xhold0  vss vdd retime next0b held0         DFFHQNx1_ASAP7_75t_R
Xhold1  vss vdd retime next1b held1         DFFHQNx1_ASAP7_75t_R
Xhold2  vss vdd retime next2b held2         DFFHQNx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_fout0   fout0   vss  {cwire}
Cw_fout1   fout1   vss  {cwire}
Cw_fout2   fout2   vss  {cwire}
Cw_mod0    mod0    vss  {cwire}
Cw_mod1    mod1    vss  {cwire}
Cw_mod2    mod2    vss  {cwire}
Cw_divb    divb    vss  {cwire}
Cw_retime  retime  vss  {cwire}
Cw_req1b   req1b   vss  {cwire}
Cw_req2    req2    vss  {cwire}
Cw_ackb    ackb    vss  {cwire}
Cw_loadb   loadb   vss  {cwire}
Cw_load    load    vss  {cwire}
Cw_next0b  next0b  vss  {cwire}
Cw_next1b  next1b  vss  {cwire}
Cw_next2b  next2b  vss  {cwire}
Cw_held0   held0   vss  {cwire}
Cw_held1   held1   vss  {cwire}
Cw_held2   held2   vss  {cwire}

.ends naiad_div
