naiad_pfd testbench: pulse widths, hold and power
* ----------------------------------------------------------------------------
* pfd.sp : phase-frequency detector pulse widths and power
* ----------------------------------------------------------------------------
* Every node holds far less charge than the default chgtol: a 0.15 fF wire at
* 0.7 V is 1e-16 C. The step then grows too long at a clock edge and the run
* aborts. chgtol is set below that charge.
.option method=trap chgtol=1e-18

* ============================================================================
* Pump switch stand-in
* ============================================================================
* Four gate pairs of two fins each, about the pump switch load on one output.
.subckt switch_load in vdd vss
Nload1_n  out1 in vss vss nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload1_p  out1 in vdd vdd pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload2_n  out2 in vss vss nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload2_p  out2 in vdd vdd pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload3_n  out3 in vss vss nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload3_p  out3 in vdd vdd pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload4_n  out4 in vss vss nmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Nload4_p  out4 in vdd vdd pmos_lvt  nfin=2  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}
Cw_in     in   vss {cwire}
.ends switch_load

* ============================================================================
* Supplies and clocks
* ============================================================================
Vdd      vdd      0 {vdd}
Vss      vss      0 0

* detector alone, for its power
Vdd_pfd  vdd_pfd  0 {vdd}

* The drivers invert, so a falling source edge is a rising clock edge. The
* feedback source shifts its phase each period: in phase at 1, 5 and 9 ns, then
* 100 ps late, 100 ps early, 10 ps late and, with hold asserted, 100 ps late.
Vref   ref_source   0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
Vfb    fb_source    0 pwl(0      {vdd}
+                         1n     {vdd}  1.02n  0  3n     0  3.02n  {vdd}
+                         5n     {vdd}  5.02n  0  7n     0  7.02n  {vdd}
+                         9n     {vdd}  9.02n  0  11n    0  11.02n {vdd}
+                         13.1n  {vdd}  13.12n 0  15.1n  0  15.12n {vdd}
+                         16.9n  {vdd}  16.92n 0  18.9n  0  18.92n {vdd}
+                         21.01n {vdd}  21.03n 0  23.01n 0  23.03n {vdd}
+                         25.1n  {vdd}  25.12n 0)

* Hold is asserted for the first 0.3 ns to give every latch a known state.
Vhold  hold_source  0 pwl(0 0 0.3n 0 0.32n {vdd} 22n {vdd} 22.02n 0)

* ============================================================================
* Detector under test
* ============================================================================
Xref_drive   ref_source   ref   vdd vss naiad_inv
Xfb_drive    fb_source    fb    vdd vss naiad_inv
Xhold_drive  hold_source  hold  vdd vss naiad_inv
Cw_ref       ref   vss {cwire}
Cw_fb        fb    vss {cwire}
Cw_hold      hold  vss {cwire}

Xdut  ref fb hold up upb dn dnb vdd_pfd vss naiad_pfd

Xup_load   up   vdd vss switch_load
Xupb_load  upb  vdd vss switch_load
Xdn_load   dn   vdd vss switch_load
Xdnb_load  dnb  vdd vss switch_load

* ============================================================================
* Run and measurements
* ============================================================================
.control
set num_threads=1

* The operating point is skipped (uic) because Newton diverges to NaN at ff and
* -40 C. The run starts from zero volts under hold.
tran 1p 26n 0 3p uic

meas tran supply         avg v(vdd) from=1n to=2n
let half = supply/2

* in phase, 5 ns edge
meas tran up_min_s       trig v(up) val=$&half td=4.5n rise=1 targ v(up) val=$&half td=4.5n fall=1
meas tran dn_min_s       trig v(dn) val=$&half td=4.5n rise=1 targ v(dn) val=$&half td=4.5n fall=1

* feedback 100 ps late, 13 ns edge
meas tran up_lag_s       trig v(up) val=$&half td=12.5n rise=1 targ v(up) val=$&half td=12.5n fall=1
meas tran dn_lag_s       trig v(dn) val=$&half td=12.5n rise=1 targ v(dn) val=$&half td=12.5n fall=1
meas tran up_rise_skew_s trig v(upb) val=$&half td=12.5n fall=1 targ v(up) val=$&half td=12.5n rise=1
meas tran up_fall_skew_s trig v(upb) val=$&half td=12.5n rise=1 targ v(up) val=$&half td=12.5n fall=1

* feedback 100 ps early, 17 ns edge
meas tran up_lead_s      trig v(up) val=$&half td=16.5n rise=1 targ v(up) val=$&half td=16.5n fall=1
meas tran dn_lead_s      trig v(dn) val=$&half td=16.5n rise=1 targ v(dn) val=$&half td=16.5n fall=1
meas tran dn_rise_skew_s trig v(dnb) val=$&half td=16.5n fall=1 targ v(dn) val=$&half td=16.5n rise=1
meas tran dn_fall_skew_s trig v(dnb) val=$&half td=16.5n rise=1 targ v(dn) val=$&half td=16.5n fall=1

* feedback 10 ps late, 21 ns edge
meas tran up_small_s     trig v(up) val=$&half td=20.5n rise=1 targ v(up) val=$&half td=20.5n fall=1
meas tran dn_small_s     trig v(dn) val=$&half td=20.5n rise=1 targ v(dn) val=$&half td=20.5n fall=1

* hold from 22 ns, 25 ns edge
meas tran hold_up_max    max v(up)  from=22.5n to=26n
meas tran hold_dn_max    max v(dn)  from=22.5n to=26n
meas tran hold_upb_min   min v(upb) from=22.5n to=26n
meas tran hold_dnb_min   min v(dnb) from=22.5n to=26n

* two periods in phase
meas tran pfd_current    avg i(Vdd_pfd) from=2n to=10n

* pulse count, one a reference edge before hold
let samples   = length(time)
let up_high   = v(up) gt half
let dn_high   = v(dn) gt half
let up_pulses = mean(up_high[1,samples-1] gt up_high[0,samples-2])*(samples-1)
let dn_pulses = mean(dn_high[1,samples-1] gt dn_high[0,samples-2])*(samples-1)

let reset_delay_ps   = up_min_s*1e12
let up_min_ps        = up_min_s*1e12
let dn_min_ps        = dn_min_s*1e12
let up_width_ps      = up_lag_s*1e12
let dn_lag_ps        = dn_lag_s*1e12
let dn_width_ps      = dn_lead_s*1e12
let up_lead_ps       = up_lead_s*1e12
let small_lag_net_ps = (up_small_s-dn_small_s)*1e12
let up_skew_rise_ps  = up_rise_skew_s*1e12
let up_skew_fall_ps  = up_fall_skew_s*1e12
let dn_skew_rise_ps  = dn_rise_skew_s*1e12
let dn_skew_fall_ps  = dn_fall_skew_s*1e12
let pfd_power_uw     = -pfd_current*supply*1e6

echo "reset_delay_ps = $&reset_delay_ps"
echo "up_min_ps = $&up_min_ps"
echo "dn_min_ps = $&dn_min_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_lag_ps = $&dn_lag_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "up_lead_ps = $&up_lead_ps"
echo "small_lag_net_ps = $&small_lag_net_ps"
echo "up_skew_rise_ps = $&up_skew_rise_ps"
echo "up_skew_fall_ps = $&up_skew_fall_ps"
echo "dn_skew_rise_ps = $&dn_skew_rise_ps"
echo "dn_skew_fall_ps = $&dn_skew_fall_ps"
echo "hold_up_max_v = $&hold_up_max"
echo "hold_dn_max_v = $&hold_dn_max"
echo "hold_upb_min_v = $&hold_upb_min"
echo "hold_dnb_min_v = $&hold_dnb_min"
echo "up_pulses = $&up_pulses"
echo "dn_pulses = $&dn_pulses"
echo "pfd_power_uw = $&pfd_power_uw"
.endc
.end
