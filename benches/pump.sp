naiad_cp up/down matching over gear codes and control voltage
* ----------------------------------------------------------------------------
* pump.sp : pump current matching, dummy tracking and power
* ----------------------------------------------------------------------------
.include $ROOT/spice/naiad_cp.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vss       vss       0  0

* The bias has its own supply, so that the pump's power is its own.
Vdd_bias  vdd_bias  0  {vdd}

* pd held low through an inverter
Vpd_in    pd_in     0  {vdd}
Xpd       pd_in     pd  vdd vss naiad_inv

* bias, with its other outputs in their receivers' diodes
Xbias       bias_cp    bias_vi    bias_ring  vmid  pd  vdd_bias  vss  naiad_bias
Vsense      bias_cp    ibias      0
Nvi_load    bias_vi    bias_vi    vss  vss  nmos_slvt  nfin=4  l=42n  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  $ as the V-to-I's reference diode
Nring_load  bias_ring  bias_ring  vss  vss  nmos_slvt  nfin=4  l=42n  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  $ as the ring's floor diode
Cw_ibias    ibias      vss  {cwire}
Cw_vmid     vmid       vss  {cwire}
Cw_pd       pd         vss  {cwire}

* ----------------------------------------------------------------------------
* Detector and gear inputs
* ----------------------------------------------------------------------------
* Each source sets the input of an inverter, so the levels it sets are
* inverted at the pump.
Vup_in   up_in    0  {vdd}
Vupb_in  upb_in   0  0
Vdn_in   dn_in    0  {vdd}
Vdnb_in  dnb_in   0  0
Vgear0   gear0_in 0  0
Vgear1   gear1_in 0  {vdd}
Vgear2   gear2_in 0  {vdd}

Xup      up_in    up     vdd vss naiad_inv
Xupb     upb_in   upb    vdd vss naiad_inv
Xdn      dn_in    dn     vdd vss naiad_inv
Xdnb     dnb_in   dnb    vdd vss naiad_inv
Xgear0   gear0_in gear0  vdd vss naiad_inv
Xgear1   gear1_in gear1  vdd vss naiad_inv
Xgear2   gear2_in gear2  vdd vss naiad_inv

* ----------------------------------------------------------------------------
* Pump, output held by a source
* ----------------------------------------------------------------------------
Xcp      up upb dn dnb gear0 gear1 gear2 out ibias vdd vss naiad_cp
Vout     out      0  0.35

.control
set num_threads=1

* The bias's start-up leg leaves the zero-current state no DC solution, so op
* finds the working point; ibias_cp_min_ua shows that every sweep kept it.
op
let supply = v(vdd)
let ibias_cp_ua = i(vsense) * 1e6
print ibias_cp_ua
set high = "$&supply"
set start_bias = "$&ibias_cp_ua"
setplot const
let mismatch = 0
let dummy_error = 0
let iup1 = 0
let idn1 = 0
let iup4 = 0
let idn4 = 0
let power = 0
let bias_low = $start_bias

* ----------------------------------------------------------------------------
* Sweep every gear code in the up, down and idle states
* ----------------------------------------------------------------------------
foreach code 1 2 3 4 5 6 7
  if $code % 2 = 1
    alter vgear0 dc=0
  else
    alter vgear0 dc=$high
  end
  if floor($code / 2) % 2 = 1
    alter vgear1 dc=0
  else
    alter vgear1 dc=$high
  end
  if $code >= 4
    alter vgear2 dc=0
  else
    alter vgear2 dc=$high
  end

  alter vup_in dc=0
  alter vupb_in dc=$high
  alter vdn_in dc=$high
  alter vdnb_in dc=0
  dc vout 0.15 0.55 0.025
  let iup = i(vout)
  set up_plot = $curplot
  let low = vecmin(i(vsense)) * 1e6
  if low < const.bias_low
    let const.bias_low = low
  end

  alter vup_in dc=$high
  alter vupb_in dc=0
  alter vdn_in dc=0
  alter vdnb_in dc=$high
  dc vout 0.15 0.55 0.025
  let idn = -i(vout)
  let low = vecmin(i(vsense)) * 1e6
  if low < const.bias_low
    let const.bias_low = low
  end
  let error = abs({$up_plot}.iup - idn) / (({$up_plot}.iup + idn) / 2) * 100
  let worst = vecmax(error)
  * each code's curve, read by the seed runs of pump_mc.py
  wrdata mismatch_code$code error
  if worst > const.mismatch
    let const.mismatch = worst
  end

  * Dummy tracking is read with both switches idle, the state every pulse
  * starts from. Held up or down, the dummy carries the whole branch current.
  alter vdn_in dc=$high
  alter vdnb_in dc=0
  dc vout 0.15 0.55 0.025
  let low = vecmin(i(vsense)) * 1e6
  if low < const.bias_low
    let const.bias_low = low
  end
  let offset = vecmax(abs(v(xcp.dummy) - v(out))) * 1000
  if offset > const.dummy_error
    let const.dummy_error = offset
  end
end

* ----------------------------------------------------------------------------
* Currents of the narrow and fast gears at 0.35 V
* ----------------------------------------------------------------------------
alter vout dc=0.35
alter vgear1 dc=$high
alter vgear2 dc=$high
alter vgear0 dc=0
alter vup_in dc=0
alter vupb_in dc=$high
op
let const.iup1 = i(vout) * 1e6
alter vup_in dc=$high
alter vupb_in dc=0
alter vdn_in dc=0
alter vdnb_in dc=$high
op
let const.idn1 = -i(vout) * 1e6

alter vgear0 dc=$high
alter vgear2 dc=0
op
let const.idn4 = -i(vout) * 1e6
alter vdn_in dc=$high
alter vdnb_in dc=0
alter vup_in dc=0
alter vupb_in dc=$high
op
let const.iup4 = i(vout) * 1e6

* ----------------------------------------------------------------------------
* Idle power in the narrow gear
* ----------------------------------------------------------------------------
alter vup_in dc=$high
alter vupb_in dc=0
alter vgear0 dc=0
alter vgear2 dc=$high
op
let const.power = -i(vdd) * v(vdd) * 1e6

echo "mismatch_pct = $&const.mismatch"
echo "iup_code1_ua = $&const.iup1"
echo "idn_code1_ua = $&const.idn1"
echo "iup_code4_ua = $&const.iup4"
echo "idn_code4_ua = $&const.idn4"
echo "dummy_error_mv = $&const.dummy_error"
echo "pump_power_uw = $&const.power"
echo "ibias_cp_min_ua = $&const.bias_low"
.endc

.end
