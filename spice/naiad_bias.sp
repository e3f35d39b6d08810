* ----------------------------------------------------------------------------
* naiad_bias.sp : current reference, bias mirrors and vmid buffer
* ----------------------------------------------------------------------------
.subckt naiad_bias ibias_cp ibias_vi ibias_ring vmid pd vdd vss

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
Npd_n          pd_b        pd          vss        vss  nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only
Npd_p          pd_b        pd          vdd        vdd  pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ logic only, also feeds the start-up pull-up

* ----------------------------------------------------------------------------
* Device-referred core
* ----------------------------------------------------------------------------
* A self-cascode reference with no resistor. The triode half of the cascode
* sees the delta Vgs of the weak-inversion pair. The current holds within 3%
* over tt, ss and ff only because the slow corner is hot and the fast corner
* cold. At one process it rises about 0.4% per kelvin.
* Every device is wide and long because the delta Vgs is only 60 mV. Even so
* one sigma of threshold mismatch moves the branch current by about 18%.
Ncore_load1    core_ngate  core_pgate  vdd        vdd  pmos_lvt   nfin=32   l=336n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}      delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}   $ core branch, long for matching
Ncore_load2    core_pair   core_pgate  vdd        vdd  pmos_lvt   nfin=32   l=336n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}      delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}   $ core branch, long for matching
Ncore_load3    core_pgate  core_pgate  vdd        vdd  pmos_lvt   nfin=32   l=336n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}      delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}   $ core branch, long for matching
Ncore_stack    core_ngate  core_ngate  core_mid   vss  nmos_lvt   nfin=32   l=504n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}      delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}   $ saturated half of the self-cascode
Ncore_triode   core_mid    core_ngate  vss        vss  nmos_lvt   nfin=32   l=336n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}      delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}   $ triode half, sets about 10 uA a branch
Ncore_diode    core_pair   core_pair   vss        vss  nmos_lvt   nfin=64           asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}      delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}   $ weak inversion, 1 to 8, wide for matching
Ncore_wide     core_pgate  core_pair   core_mid   vss  nmos_lvt   nfin=512          asej={512*jarea} adej={512*jarea} psej={512*jperim} pdej={512*jperim}  delvtrand={mm*mmsig1/sqrt(512)*agauss(0,1,1)}  $ weak inversion, 1 to 8, wide for matching
Ccore          vdd         core_pgate  {0.2p*cscale}

* start-up leg
* core_ngate sits near vss only in the zero-current state. The inverter on it
* then drives the kick, which pulls core_pgate down until the core conducts.
Nstart_pullup  start       core_ngate  pd_b       vdd  pmos_lvt   nfin=1    l=42n   asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ under 2.5 uA at the working point
Nstart_sense   start       core_ngate  vss        vss  nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ outruns the pull-up at the working point
Nstart_kick    core_pgate  start       vss        vss  nmos_lvt   nfin=2            asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ discharges core_pgate in a few ns
Nstart_clear   start       pd          vss        vss  nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ holds the kick off in power-down

* ----------------------------------------------------------------------------
* Device-referred outputs and tail bias
* ----------------------------------------------------------------------------
Nring_out      ibias_ring  core_pgate  vdd        vdd  pmos_lvt   nfin=66   l=336n  asej={66*jarea} adej={66*jarea} psej={66*jperim} pdej={66*jperim}      delvtrand={mm*mmsig1/sqrt(66)*agauss(0,1,1)}   $ 20 uA, about two core branches
Nvi_out        ibias_vi    core_pgate  vdd        vdd  pmos_lvt   nfin=66   l=336n  asej={66*jarea} adej={66*jarea} psej={66*jperim} pdej={66*jperim}      delvtrand={mm*mmsig1/sqrt(66)*agauss(0,1,1)}   $ 20 uA, about two core branches
Ntail_copy     nbias       core_pgate  vdd        vdd  pmos_lvt   nfin=16   l=336n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}      delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}   $ half a core branch
Ntail_diode    nbias       nbias       vss        vss  nmos_lvt   nfin=2    l=42n   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ 2.4 uA a fin for every tail and sink

* ----------------------------------------------------------------------------
* Half-supply divider
* ----------------------------------------------------------------------------
* The divider has no power-down switch. Switches here stalled the transient
* solver at pd release in decks with the default chgtol, and the divider
* draws only 0.35 uA.
Rhalf_top      vdd         half        {1meg*rscale}
Rhalf_bottom   half        vss         {1meg*rscale}

* ----------------------------------------------------------------------------
* Resistor-referred outputs
* ----------------------------------------------------------------------------
* The loop holds half the supply across a resistor of the filter's kind, so
* the pump current follows 1/rscale and Icp*R holds over the resistor spread.
Nloop_sense    loop_diode  sense       loop_tail  vss  nmos_slvt  nfin=8    l=42n   asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}          delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}    $ input pair near mid-supply
Nloop_ref      pump_gate   half        loop_tail  vss  nmos_slvt  nfin=8    l=42n   asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}          delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}    $ input pair near mid-supply
Nloop_diode    loop_diode  loop_diode  vdd        vdd  pmos_lvt   nfin=2    l=84n   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ load
Nloop_mirror   pump_gate   loop_diode  vdd        vdd  pmos_lvt   nfin=2    l=84n   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ load
Nloop_tail     loop_tail   nbias       vss        vss  nmos_lvt   nfin=2    l=42n   asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}          delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}    $ 4.8 uA
Nloop_source   sense       pump_gate   vdd        vdd  pmos_lvt   nfin=64   l=336n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}      delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}   $ 20 uA into the sense resistor, long for matching
Rsense         sense       vss         {17.5k*rscale}
Cpump_gate     vdd         pump_gate   {0.5p*cscale}

* output
Ncp_out        ibias_cp    pump_gate   vdd        vdd  pmos_lvt   nfin=64   l=336n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}      delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}   $ 20 uA, copy of the sense branch

* ----------------------------------------------------------------------------
* vmid buffer
* ----------------------------------------------------------------------------
Nbuf_fb        buf_diode   vmid        buf_tail   vss  nmos_slvt  nfin=8    l=42n   asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}          delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}    $ weak inversion, keeps the tail saturated
Nbuf_ref       buf_gate    half        buf_tail   vss  nmos_slvt  nfin=8    l=42n   asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}          delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}    $ weak inversion, keeps the tail saturated
Nbuf_diode     buf_diode   buf_diode   vdd        vdd  pmos_lvt   nfin=6    l=42n   asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}          delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}    $ load, density of the source device
Nbuf_mirror    buf_gate    buf_diode   vdd        vdd  pmos_lvt   nfin=6    l=42n   asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}          delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}    $ load, density of the source device
Nbuf_tail      buf_tail    nbias       vss        vss  nmos_lvt   nfin=12   l=42n   asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}      delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}   $ 29 uA, for gm

* output stage
* The class-A sink is sized for the preset from vdd, which draws up to 66 uA
* through the filter resistor at ff.
Nbuf_source    vmid        buf_gate    vdd        vdd  pmos_lvt   nfin=60   l=42n   asej={60*jarea} adej={60*jarea} psej={60*jperim} pdej={60*jperim}      delvtrand={mm*mmsig1/sqrt(60)*agauss(0,1,1)}   $ sources the preset from vss
Nbuf_sink      vmid        nbias       vss        vss  nmos_lvt   nfin=60   l=42n   asej={60*jarea} adej={60*jarea} psej={60*jperim} pdej={60*jperim}      delvtrand={mm*mmsig1/sqrt(60)*agauss(0,1,1)}   $ about 145 uA
Cbuf           buf_gate    buf_zero    {0.3p*cscale}
Rbuf           buf_zero    vmid        {1k*rscale}

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
Noff_core      core_pgate  pd_b        vdd        vdd  pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ clamp
Noff_pump      pump_gate   pd_b        vdd        vdd  pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ clamp
Noff_buffer    buf_gate    pd_b        vdd        vdd  pmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ clamp
Noff_nbias     nbias       pd          vss        vss  nmos_lvt   nfin=1            asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}          delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}    $ clamp

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_pd_b        pd_b        vss  {cwire}
Cw_core_pgate  core_pgate  vss  {cwire}
Cw_core_ngate  core_ngate  vss  {cwire}
Cw_core_mid    core_mid    vss  {cwire}
Cw_core_pair   core_pair   vss  {cwire}
Cw_start       start       vss  {cwire}
Cw_nbias       nbias       vss  {cwire}
Cw_half        half        vss  {cwire}
Cw_sense       sense       vss  {cwire}
Cw_pump_gate   pump_gate   vss  {cwire}
Cw_loop_tail   loop_tail   vss  {cwire}
Cw_loop_diode  loop_diode  vss  {cwire}
Cw_buf_tail    buf_tail    vss  {cwire}
Cw_buf_diode   buf_diode   vss  {cwire}
Cw_buf_gate    buf_gate    vss  {cwire}
Cw_buf_zero    buf_zero    vss  {cwire}
.ends naiad_bias
