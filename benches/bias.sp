naiad_bias bench: output currents, vmid, start-up and power-down
* ----------------------------------------------------------------------------
* bias.sp : bias currents, vmid, supply ramp and pd cycle
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd       vdd      0  pwl(0 0 1u {vdd})
Vlogic    vlogic   0  {vdd}
Vfilter   rfilter  0  {7k*rscale}

* pd high from 1.5 to 2.0 us
Vpd       pd_in    0  pwl(0 0 1.5u 0 1.50002u {vdd} 2u {vdd} 2.00002u 0)
Xpd1      pd_in  pd_x  vlogic 0  naiad_inv
Xpd2      pd_x   pd    vlogic 0  naiad_inv
Cw_pd_x   pd_x   0  {cwire}
Cw_pd     pd     0  {cwire}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias     ibias_cp ibias_vi ibias_ring vmid pd vdd 0  naiad_bias

* receivers: diode-connected nmos as in the pump, V-to-I and ring
Vcp       ibias_cp    cp_load    0
Vvi       ibias_vi    vi_load    0
Vring     ibias_ring  ring_load  0
Ncp_load    cp_load    cp_load    0  0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nvi_load    vi_load    vi_load    0  0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nring_load  ring_load  ring_load  0  0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Cw_vmid     vmid  0  {cwire}

* Attofarad nodes in the bias stall the solver at pd release unless chgtol
* brings them under step control.
.option method=trap chgtol=1e-18

.control
set num_threads=1
tran 1p 2.4u 0 50p

* settled values
* meas output is dropped so that only the figures below reach the log
meas tran icp_avg     avg i(vcp)    from=1.30u to=1.45u  > /dev/null
meas tran ivi_avg     avg i(vvi)    from=1.30u to=1.45u  > /dev/null
meas tran iring_avg   avg i(vring)  from=1.30u to=1.45u  > /dev/null
meas tran vmid_avg    avg v(vmid)   from=1.30u to=1.45u  > /dev/null
meas tran idd_avg     avg i(vdd)    from=1.30u to=1.45u  > /dev/null
meas tran vdd_on      find v(vdd)     at=1.40u           > /dev/null
meas tran rfilter_on  find v(rfilter) at=1.40u           > /dev/null
let ibias_cp_ua   = icp_avg*1e6
let ibias_vi_ua   = ivi_avg*1e6
let ibias_ring_ua = iring_avg*1e6
let vmid_v        = vmid_avg
let bias_power_uw = -idd_avg*vdd_on*1e6
let icp_r_v       = icp_avg*rfilter_on

* supply ramp
let icp = i(vcp)
meas tran ramp_t      when icp={0.9*icp_avg} rise=1      > /dev/null
let startup_ns    = ramp_t*1e9

* power-down and wake
meas tran icp_off     avg i(vcp)  from=1.90u to=1.95u    > /dev/null
meas tran idd_off     avg i(vdd)  from=1.90u to=1.95u    > /dev/null
meas tran wake_t      when icp={0.9*icp_avg} rise=2      > /dev/null
let vmid_error = abs(v(vmid)-vmid_avg)
meas tran vmid_t      when vmid_error=5m cross=last      > /dev/null
let pd_ibias_cp_na = icp_off*1e9
let pd_power_uw    = -idd_off*vdd_on*1e6
let wake_ns        = (wake_t-2u)*1e9
let vmid_wake_ns   = (vmid_t-2u)*1e9

print ibias_cp_ua ibias_vi_ua ibias_ring_ua vmid_v bias_power_uw icp_r_v
print startup_ns wake_ns vmid_wake_ns pd_ibias_cp_na pd_power_uw
.endc
.end
