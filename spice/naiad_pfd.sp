* ----------------------------------------------------------------------------
* naiad_pfd.sp : tri-state NAND phase-frequency detector
* ----------------------------------------------------------------------------
.subckt naiad_pfd ref fb hold up upb dn dnb vdd vss

* lvt throughout, for speed at 0.665 V and 100 C

* ============================================================================
* Input inverters
* ============================================================================
* The NAND core sets on a falling edge, and each clock is inverted ahead of it.
Nref_inv_n   ref_inv    ref      vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light input load
Nref_inv_p   ref_inv    ref      vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ light input load
Nfb_inv_n    fb_inv     fb       vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ matches ref side
Nfb_inv_p    fb_inv     fb       vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ matches ref side

* ============================================================================
* Up state
* ============================================================================
* edge gate
Nup_edge_na  up_edge    ref_inv  up_edge_s  vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_edge_nb  up_edge_s  up_pre   vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_edge_pa  up_edge    ref_inv  vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast rise sets up
Nup_edge_pb  up_edge    up_pre   vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast rise sets up

* latch
Nup_latch_na up_latch   up_edge  up_latch_s vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_latch_nb up_latch_s up_clear vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_latch_pa up_latch   up_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_latch_pb up_latch   up_clear vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_clear_na up_clear   up_latch up_clear_s vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_clear_nb up_clear_s reset_n  vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_clear_pa up_clear   up_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_clear_pb up_clear   reset_n  vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast clear on reset

* output gate
Nup_pre_na   up_pre     up_edge  up_pre_s1  vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Nup_pre_nb   up_pre_s1  up_latch up_pre_s2  vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Nup_pre_nc   up_pre_s2  reset_n  vss        vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Nup_pre_pa   up_pre     up_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_pre_pb   up_pre     up_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_pre_pc   up_pre     reset_n  vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ sets the end of the up pulse

* ============================================================================
* Down state
* ============================================================================
* edge gate
Ndn_edge_na  dn_edge    fb_inv   dn_edge_s  vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_edge_nb  dn_edge_s  dn_pre   vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_edge_pa  dn_edge    fb_inv   vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast rise sets dn
Ndn_edge_pb  dn_edge    dn_pre   vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast rise sets dn

* latch
Ndn_latch_na dn_latch   dn_edge  dn_latch_s vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_latch_nb dn_latch_s dn_clear vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_latch_pa dn_latch   dn_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_latch_pb dn_latch   dn_clear vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_clear_na dn_clear   dn_latch dn_clear_s vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_clear_nb dn_clear_s reset_n  vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_clear_pa dn_clear   dn_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_clear_pb dn_clear   reset_n  vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ fast clear on reset

* output gate
Ndn_pre_na   dn_pre     dn_edge  dn_pre_s1  vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Ndn_pre_nb   dn_pre_s1  dn_latch dn_pre_s2  vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Ndn_pre_nc   dn_pre_s2  reset_n  vss        vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ three-stack pull-down
Ndn_pre_pa   dn_pre     dn_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_pre_pb   dn_pre     dn_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_pre_pc   dn_pre     reset_n  vdd        vdd pmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ sets the end of the dn pulse

* ============================================================================
* Reset
* ============================================================================
* both-set detect
Nup_set_na   up_set_n   up_edge  up_set_s   vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_set_nb   up_set_s   up_latch vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Nup_set_pa   up_set_n   up_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nup_set_pb   up_set_n   up_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_set_na   dn_set_n   dn_edge  dn_set_s   vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_set_nb   dn_set_s   dn_latch vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ two-stack pull-down
Ndn_set_pa   dn_set_n   dn_edge  vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Ndn_set_pb   dn_set_n   dn_latch vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nboth_na     both       up_set_n vss        vss nmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
Nboth_nb     both       dn_set_n vss        vss nmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ minimum, off the timing path
* The pull-up is split into two stacks of opposite order to give the same
* reset delay whichever clock arrives last.
Nboth_pa     both       up_set_n both_s1    vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two-stack pull-up, one of a crossed pair
Nboth_pb     both_s1    dn_set_n vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two-stack pull-up, one of a crossed pair
Nboth_pc     both       dn_set_n both_s2    vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two-stack pull-up, one of a crossed pair
Nboth_pd     both_s2    up_set_n vdd        vdd pmos_lvt  nfin=1         asej={1*jarea} adej={1*jarea} psej={1*jperim} pdej={1*jperim}  delvtrand={mm*mmsig1/sqrt(1)*agauss(0,1,1)}  $ two-stack pull-up, one of a crossed pair

* delay line
Ndelay1_n    delay1     both     vss        vss nmos_lvt  nfin=2  l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ long channel sets the delay
Ndelay1_p    delay1     both     vdd        vdd pmos_lvt  nfin=2  l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ long channel sets the delay
Ndelay2_n    delay2     delay1   vss        vss nmos_lvt  nfin=2  l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ long channel sets the delay
Ndelay2_p    delay2     delay1   vdd        vdd pmos_lvt  nfin=2  l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ long channel sets the delay

* reset with hold
Nreset_na    reset_n    delay2   vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ pull-down ends both pulses
Nreset_nb    reset_n    hold     vss        vss nmos_lvt  nfin=2         asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}  delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}  $ parallel pull-down
Nreset_pa    reset_n    hold     reset_s    vdd pmos_lvt  nfin=4         asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ two-stack pull-up into four gate pairs
Nreset_pb    reset_s    delay2   vdd        vdd pmos_lvt  nfin=4         asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}  delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}  $ two-stack pull-up into four gate pairs

* ============================================================================
* Output drivers
* ============================================================================
* up and upb
Nup_drive_n  up_drive   up_pre   vss        vss nmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives gate and pass pair
Nup_drive_p  up_drive   up_pre   vdd        vdd pmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives gate and pass pair
Nupb_n       upb        up_drive vss        vss nmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives the pump switch gates
Nupb_p       upb        up_drive vdd        vdd pmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives the pump switch gates
Nup_pass_n   up         vdd      up_drive   vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ matched to the upb inverter
Nup_pass_p   up         vss      up_drive   vdd pmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ matched to the upb inverter

* dn and dnb
Ndn_drive_n  dn_drive   dn_pre   vss        vss nmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives gate and pass pair
Ndn_drive_p  dn_drive   dn_pre   vdd        vdd pmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives gate and pass pair
Ndnb_n       dnb        dn_drive vss        vss nmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives the pump switch gates
Ndnb_p       dnb        dn_drive vdd        vdd pmos_lvt  nfin=6         asej={6*jarea} adej={6*jarea} psej={6*jperim} pdej={6*jperim}  delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}  $ drives the pump switch gates
Ndn_pass_n   dn         vdd      dn_drive   vss nmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ matched to the dnb inverter
Ndn_pass_p   dn         vss      dn_drive   vdd pmos_lvt  nfin=3         asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}  delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}  $ matched to the dnb inverter

* ============================================================================
* Wire load
* ============================================================================
Cw_ref_inv    ref_inv    vss {cwire}
Cw_fb_inv     fb_inv     vss {cwire}
Cw_up_edge    up_edge    vss {cwire}
Cw_up_edge_s  up_edge_s  vss {cwire}
Cw_up_latch   up_latch   vss {cwire}
Cw_up_latch_s up_latch_s vss {cwire}
Cw_up_clear   up_clear   vss {cwire}
Cw_up_clear_s up_clear_s vss {cwire}
Cw_up_pre     up_pre     vss {cwire}
Cw_up_pre_s1  up_pre_s1  vss {cwire}
Cw_up_pre_s2  up_pre_s2  vss {cwire}
Cw_dn_edge    dn_edge    vss {cwire}
Cw_dn_edge_s  dn_edge_s  vss {cwire}
Cw_dn_latch   dn_latch   vss {cwire}
Cw_dn_latch_s dn_latch_s vss {cwire}
Cw_dn_clear   dn_clear   vss {cwire}
Cw_dn_clear_s dn_clear_s vss {cwire}
Cw_dn_pre     dn_pre     vss {cwire}
Cw_dn_pre_s1  dn_pre_s1  vss {cwire}
Cw_dn_pre_s2  dn_pre_s2  vss {cwire}
Cw_up_set_n   up_set_n   vss {cwire}
Cw_up_set_s   up_set_s   vss {cwire}
Cw_dn_set_n   dn_set_n   vss {cwire}
Cw_dn_set_s   dn_set_s   vss {cwire}
Cw_both       both       vss {cwire}
Cw_both_s1    both_s1    vss {cwire}
Cw_both_s2    both_s2    vss {cwire}
Cw_delay1     delay1     vss {cwire}
Cw_delay2     delay2     vss {cwire}
Cw_reset_n    reset_n    vss {cwire}
Cw_reset_s    reset_s    vss {cwire}
Cw_up_drive   up_drive   vss {cwire}
Cw_dn_drive   dn_drive   vss {cwire}
.ends naiad_pfd

