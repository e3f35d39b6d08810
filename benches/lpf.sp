naiad_lpf bench: preset to vmid from both rails, off-state leakage
* ----------------------------------------------------------------------------
* lpf.sp : filter preset settling and preset gate leakage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vlogic    vlogic    0  {vdd}

* preset_en rises at 5 ns and stays high
Vpreset   preset_in   0  pwl(0 0 5n 0 5.02n {vdd})
Xpreset1  preset_in  preset_x   vlogic 0  naiad_inv
Xpreset2  preset_x   preset_en  vlogic 0  naiad_inv

* preset_en held low for the leakage case
Xhold     vlogic     hold_en    vlogic 0  naiad_inv

* ----------------------------------------------------------------------------
* Preset from vss and from vdd
* ----------------------------------------------------------------------------
* Each filter has its own bias so that the two presets do not share a buffer.
Xbias_low   cp_low   vi_low   ring_low   vmid_low   0 vdd 0  naiad_bias
Xlpf_low    vctrl_low   preset_en  vmid_low   vdd 0  naiad_lpf
Xbias_high  cp_high  vi_high  ring_high  vmid_high  0 vdd 0  naiad_bias
Xlpf_high   vctrl_high  preset_en  vmid_high  vdd 0  naiad_lpf

.ic v(vctrl_low)=0       v(xlpf_low.series)=0
.ic v(vctrl_high)={vdd}  v(xlpf_high.series)={vdd}

* ----------------------------------------------------------------------------
* Leakage with the gate off
* ----------------------------------------------------------------------------
Xbias_off   cp_off   vi_off   ring_off   vmid_off   0 vdd 0  naiad_bias
Xlpf_off    vctrl_off   hold_en    vmid_off   vdd 0  naiad_lpf
Vctrl_off   vctrl_off   0  0.15

* ----------------------------------------------------------------------------
* Bias loads and wire
* ----------------------------------------------------------------------------
Ncp_low     cp_low     cp_low     0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nvi_low     vi_low     vi_low     0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nring_low   ring_low   ring_low   0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Ncp_high    cp_high    cp_high    0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nvi_high    vi_high    vi_high    0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nring_high  ring_high  ring_high  0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Ncp_off     cp_off     cp_off     0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nvi_off     vi_off     vi_off     0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Nring_off   ring_off   ring_off   0 0  nmos_lvt  nfin=4  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}
Cw_vmid_low    vmid_low    0  {cwire}
Cw_vmid_high   vmid_high   0  {cwire}
Cw_vmid_off    vmid_off    0  {cwire}
Cw_vctrl_low   vctrl_low   0  {cwire}
Cw_vctrl_high  vctrl_high  0  {cwire}

* Attofarad nodes in the bias stall the solver when the preset gate opens
* onto a rail, unless chgtol brings them under step control.
.option method=trap chgtol=1e-18

.control
set num_threads=1

* leakage, taken as a magnitude
op
let leak_low_na = abs(i(vctrl_off))*1e9
print leak_low_na
alter vctrl_off dc=0.55
op
let leak_high_na = abs(i(vctrl_off))*1e9
print leak_high_na

* preset
tran 1p 120n 0 20p
meas tran vdd_on     find v(vdd) at=4n                     > /dev/null
let level_mid = 0.5*vdd_on
meas tran preset_t   when v(preset_en)={level_mid} rise=1  > /dev/null
meas tran vmid_lo_0  find v(vmid_low)  at=4n               > /dev/null
meas tran vmid_hi_0  find v(vmid_high) at=4n               > /dev/null
let error_low  = abs(v(vctrl_low)-vmid_lo_0)
let error_high = abs(v(vctrl_high)-vmid_hi_0)
meas tran settle_lo  when error_low=5m cross=last          > /dev/null
meas tran settle_hi  when error_high=5m cross=last         > /dev/null
* error 64 ns after preset_en
meas tran err_lo_64  find error_low  at=69n                > /dev/null
meas tran err_hi_64  find error_high at=69n                > /dev/null
let preset_settle_ns_low  = (settle_lo-preset_t)*1e9
let preset_settle_ns_high = (settle_hi-preset_t)*1e9
let preset_error_mv_low   = err_lo_64*1e3
let preset_error_mv_high  = err_hi_64*1e3
print preset_settle_ns_low preset_settle_ns_high preset_error_mv_low preset_error_mv_high
.endc
.end
