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
Npda  divb    fout2  vdd  vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light load on the last cell
Nnda  divb    fout2  vss  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light load on the last cell
Npdb  div     divb   vdd  vdd  pmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ detector input, logic clock and wire
Nndb  div     divb   vss  vss  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ detector input, logic clock and wire
Npdc  retime  fout2  vdd  vdd  pmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ six flop clock pins
Nndc  retime  fout2  vss  vss  nmos_lvt  nfin=3  asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ six flop clock pins

* ----------------------------------------------------------------------------
* Request synchroniser and acknowledge
* ----------------------------------------------------------------------------
* The retimer runs on the falling edge of div, four input periods into each
* divided cycle. A cell acts on its p bit only at the edge that ends its
* modout pulse, eight or more input periods into the cycle, so the held bits
* settle four periods clear of any sampling edge and a new ratio governs a
* whole cycle.
Xsync1  n_req  retime  req1   vdd vss  naiad_dff
Xsync2  req1   retime  req2   vdd vss  naiad_dff
Xack    req2   retime  n_ack  vdd vss  naiad_dff
Xload   req2   n_ack   load   vdd vss  naiad_xor2

* ----------------------------------------------------------------------------
* Held ratio
* ----------------------------------------------------------------------------
* There is no reset, so the held ratio is undefined at power-up until the
* first request has been acknowledged.
Xnext0  held0  p0  load  next0  vdd vss  naiad_mux2
Xnext1  held1  p1  load  next1  vdd vss  naiad_mux2
Xnext2  held2  p2  load  next2  vdd vss  naiad_mux2
Xhold0  next0  retime  held0  vdd vss  naiad_dff
Xhold1  next1  retime  held1  vdd vss  naiad_dff
Xhold2  next2  retime  held2  vdd vss  naiad_dff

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
Cw_req1    req1    vss  {cwire}
Cw_req2    req2    vss  {cwire}
Cw_load    load    vss  {cwire}
Cw_next0   next0   vss  {cwire}
Cw_next1   next1   vss  {cwire}
Cw_next2   next2   vss  {cwire}
Cw_held0   held0   vss  {cwire}
Cw_held1   held1   vss  {cwire}
Cw_held2   held2   vss  {cwire}

.ends naiad_div
