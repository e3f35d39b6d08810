* ----------------------------------------------------------------------------
* naiad_outbuf.sp : four-stage tapered clock buffer
* ----------------------------------------------------------------------------
.subckt naiad_outbuf in out vdd vss

* ----------------------------------------------------------------------------
* Inverter chain
* ----------------------------------------------------------------------------
* pmos about 1.25 times the nmos for equal edges
Nstage1_n  stage1  in      vss  vss  nmos_lvt  nfin=2   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ light load on the ring tap
Nstage1_p  stage1  in      vdd  vdd  pmos_lvt  nfin=2   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ light load on the ring tap
Nstage2_n  stage2  stage1  vss  vss  nmos_lvt  nfin=4   asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ taper of about 2.4
Nstage2_p  stage2  stage1  vdd  vdd  pmos_lvt  nfin=4   asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ one fin short to square the duty cycle
Nstage3_n  stage3  stage2  vss  vss  nmos_lvt  nfin=10  asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ taper of about 2.4
Nstage3_p  stage3  stage2  vdd  vdd  pmos_lvt  nfin=12  asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ taper of about 2.4
Nstage4_n  out     stage3  vss  vss  nmos_lvt  nfin=24  asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ 16 ps edges into 20 fF at ss
Nstage4_p  out     stage3  vdd  vdd  pmos_lvt  nfin=30  asej={30*jarea} adej={30*jarea} psej={30*jperim} pdej={30*jperim}  delvtrand={mm*mmsig1/sqrt(30)*agauss(0,1,1)}  $ 16 ps edges into 20 fF at ss

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_stage1  stage1  vss  {cwire}
Cw_stage2  stage2  vss  {cwire}
Cw_stage3  stage3  vss  {cwire}
.ends naiad_outbuf
