* ----------------------------------------------------------------------------
* naiad_inv.sp : static inverter for drivers and loads
* ----------------------------------------------------------------------------
.subckt naiad_inv in out vdd vss

Nn  out  in  vss  vss  nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ near a kit x1 drive, edges of about 15 ps into a few gates
Np  out  in  vdd  vdd  pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ equal to the nmos, p and n fins are near equal in strength here

.ends naiad_inv
