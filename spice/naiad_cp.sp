* ----------------------------------------------------------------------------
* naiad_cp.sp : dual-amplifier matched charge pump, three gears
* ----------------------------------------------------------------------------
.subckt naiad_cp up upb dn dnb gear0 gear1 gear2 out ibias vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Ninput           ibias           ibias         vss             vss nmos_lvt   nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ one sink unit, 20 uA
Nleg             amp_bias        ibias         vss             vss nmos_lvt   nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ half a unit
Namp_bias        amp_bias        amp_bias      vdd             vdd pmos_lvt   nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ PMOS diode for the amplifier feeds
Nfeed_dummy      dummy_bias      amp_bias      vdd             vdd pmos_lvt   nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ 20 uA, the follower then drives 80 uA
Nfeed_servo      servo_bias      amp_bias      vdd             vdd pmos_lvt   nfin=2   l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ 2.5 uA, the servo drives only gates
Cbias            ibias           vss           {100f*cscale}

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Each input goes through two inverters, so the detector sees a small gate
* and every switch gate has the same delay.
Nup_inv_p        up_inv          up            vdd             vdd pmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Nup_inv_n        up_inv          up            vss             vss nmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Nup_gate_p       up_gate         up_inv        vdd             vdd pmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate
Nup_gate_n       up_gate         up_inv        vss             vss nmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate

Nupb_inv_p       upb_inv         upb           vdd             vdd pmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Nupb_inv_n       upb_inv         upb           vss             vss nmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Nupb_gate_p      upb_gate        upb_inv       vdd             vdd pmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate
Nupb_gate_n      upb_gate        upb_inv       vss             vss nmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate

Ndn_inv_p        dn_inv          dn            vdd             vdd pmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Ndn_inv_n        dn_inv          dn            vss             vss nmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Ndn_gate_p       dn_gate         dn_inv        vdd             vdd pmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate
Ndn_gate_n       dn_gate         dn_inv        vss             vss nmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate

Ndnb_inv_p       dnb_inv         dnb           vdd             vdd pmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Ndnb_inv_n       dnb_inv         dnb           vss             vss nmos_lvt   nfin=3          asej={3*jarea} adej={3*jarea} psej={3*jperim} pdej={3*jperim}      delvtrand={mm*mmsig1/sqrt(3)*agauss(0,1,1)}   $ light load on the detector
Ndnb_gate_p      dnb_gate        dnb_inv       vdd             vdd pmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate
Ndnb_gate_n      dnb_gate        dnb_inv       vss             vss nmos_lvt   nfin=10         asej={10*jarea} adej={10*jarea} psej={10*jperim} pdej={10*jperim}  delvtrand={mm*mmsig1/sqrt(10)*agauss(0,1,1)}  $ seven units of switch gate

* ----------------------------------------------------------------------------
* Gear decode
* ----------------------------------------------------------------------------
Ngear0b_p        gear0b          gear0         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size
Ngear0b_n        gear0b          gear0         vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size
Ngear1b_p        gear1b          gear1         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size
Ngear1b_n        gear1b          gear1         vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size
Ngear2b_p        gear2b          gear2         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size
Ngear2b_n        gear2b          gear2         vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ static input, minimum size

* ----------------------------------------------------------------------------
* Replica and servo
* ----------------------------------------------------------------------------
* The servo reads out through a 20 ns filter (Rreference, Creference),
* because the pulse ripple on out drove source_bias to a rail during a
* relock. Cmiller and Rzero compensate the loop across the replica.
Nreplica_source  replica_source  source_bias   vdd             vdd pmos_lvt   nfin=24  l=42n  asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ wide for little headroom
Nreplica_up      replica_mid     vss           replica_source  vdd pmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ always on, as an up switch
Nreplica_dn      replica_mid     vdd           replica_sink    vss nmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ always on, as a down switch
Nreplica_sink    replica_sink    ibias         vss             vss nmos_lvt   nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ 1:1 to the input diode
Xservo           replica_mid     reference     source_bias     servo_bias vdd vss naiad_cp_amp
Rreference       out             reference     {100k*rscale}
Creference       reference       vss           {200f*cscale}
Cmiller          source_bias     miller        {1p*cscale}
Rzero            miller          replica_mid   {10k*rscale}
Csource_bias     source_bias     vdd           {200f*cscale}

* ----------------------------------------------------------------------------
* Dummy node
* ----------------------------------------------------------------------------
Xdummy           out             dummy         dummy           dummy_bias vdd vss naiad_cp_amp
Cdummy           dummy           vss           {500f*cscale}

* ----------------------------------------------------------------------------
* Branch 1, 20 uA
* ----------------------------------------------------------------------------
Nsource1         source_drain1   source_gate1  vdd             vdd pmos_lvt   nfin=24  l=42n  asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ 1:1 to the replica source
Nup1             out             upb_gate      source_drain1   vdd pmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ 1:1 to the replica switch
Nup_dummy1       dummy           up_gate       source_drain1   vdd pmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ as the up switch
Ndn1             out             dn_gate       sink_drain1     vss nmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ 1:1 to the replica switch
Ndn_dummy1       dummy           dnb_gate      sink_drain1     vss nmos_slvt  nfin=12         asej={12*jarea} adej={12*jarea} psej={12*jperim} pdej={12*jperim}  delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}  $ as the down switch
Nsink1           sink_drain1     sink_gate1    vss             vss nmos_lvt   nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ 1:1 to the input diode

Nsource_on_p1    source_gate1    gear0b        source_bias     vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_on_n1    source_gate1    gear0         source_bias     vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_off1     source_gate1    gear0         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled source off
Nsink_on_p1      sink_gate1      gear0b        ibias           vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_on_n1      sink_gate1      gear0         ibias           vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_off1       sink_gate1      gear0b        vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled sink off

* ----------------------------------------------------------------------------
* Branch 2, 40 uA
* ----------------------------------------------------------------------------
Nsource2         source_drain2   source_gate2  vdd             vdd pmos_lvt   nfin=48  l=42n  asej={48*jarea} adej={48*jarea} psej={48*jperim} pdej={48*jperim}  delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)}  $ 2:1 to the replica source
Nup2             out             upb_gate      source_drain2   vdd pmos_slvt  nfin=24         asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ 2:1 to the replica switch
Nup_dummy2       dummy           up_gate       source_drain2   vdd pmos_slvt  nfin=24         asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ as the up switch
Ndn2             out             dn_gate       sink_drain2     vss nmos_slvt  nfin=24         asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ 2:1 to the replica switch
Ndn_dummy2       dummy           dnb_gate      sink_drain2     vss nmos_slvt  nfin=24         asej={24*jarea} adej={24*jarea} psej={24*jperim} pdej={24*jperim}  delvtrand={mm*mmsig1/sqrt(24)*agauss(0,1,1)}  $ as the down switch
Nsink2           sink_drain2     sink_gate2    vss             vss nmos_lvt   nfin=32  l=42n  asej={32*jarea} adej={32*jarea} psej={32*jperim} pdej={32*jperim}  delvtrand={mm*mmsig1/sqrt(32)*agauss(0,1,1)}  $ 2:1 to the input diode

Nsource_on_p2    source_gate2    gear1b        source_bias     vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_on_n2    source_gate2    gear1         source_bias     vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_off2     source_gate2    gear1         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled source off
Nsink_on_p2      sink_gate2      gear1b        ibias           vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_on_n2      sink_gate2      gear1         ibias           vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_off2       sink_gate2      gear1b        vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled sink off

* ----------------------------------------------------------------------------
* Branch 4, 80 uA
* ----------------------------------------------------------------------------
Nsource4         source_drain4   source_gate4  vdd             vdd pmos_lvt   nfin=96  l=42n  asej={96*jarea} adej={96*jarea} psej={96*jperim} pdej={96*jperim}  delvtrand={mm*mmsig1/sqrt(96)*agauss(0,1,1)}  $ 4:1 to the replica source
Nup4             out             upb_gate      source_drain4   vdd pmos_slvt  nfin=48         asej={48*jarea} adej={48*jarea} psej={48*jperim} pdej={48*jperim}  delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)}  $ 4:1 to the replica switch
Nup_dummy4       dummy           up_gate       source_drain4   vdd pmos_slvt  nfin=48         asej={48*jarea} adej={48*jarea} psej={48*jperim} pdej={48*jperim}  delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)}  $ as the up switch
Ndn4             out             dn_gate       sink_drain4     vss nmos_slvt  nfin=48         asej={48*jarea} adej={48*jarea} psej={48*jperim} pdej={48*jperim}  delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)}  $ 4:1 to the replica switch
Ndn_dummy4       dummy           dnb_gate      sink_drain4     vss nmos_slvt  nfin=48         asej={48*jarea} adej={48*jarea} psej={48*jperim} pdej={48*jperim}  delvtrand={mm*mmsig1/sqrt(48)*agauss(0,1,1)}  $ as the down switch
Nsink4           sink_drain4     sink_gate4    vss             vss nmos_lvt   nfin=64  l=42n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}  delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}  $ 4:1 to the input diode

Nsource_on_p4    source_gate4    gear2b        source_bias     vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_on_n4    source_gate4    gear2         source_bias     vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsource_off4     source_gate4    gear2         vdd             vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled source off
Nsink_on_p4      sink_gate4      gear2b        ibias           vdd pmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_on_n4      sink_gate4      gear2         ibias           vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ passes a gate voltage only
Nsink_off4       sink_gate4      gear2b        vss             vss nmos_lvt   nfin=2          asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ holds a disabled sink off

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_amp_bias        amp_bias        vss {cwire}
Cw_dummy_bias      dummy_bias      vss {cwire}
Cw_servo_bias      servo_bias      vss {cwire}
Cw_up_inv          up_inv          vss {cwire}
Cw_upb_inv         upb_inv         vss {cwire}
Cw_dn_inv          dn_inv          vss {cwire}
Cw_dnb_inv         dnb_inv         vss {cwire}
Cw_up_gate         up_gate         vss {cwire}
Cw_upb_gate        upb_gate        vss {cwire}
Cw_dn_gate         dn_gate         vss {cwire}
Cw_dnb_gate        dnb_gate        vss {cwire}
Cw_gear0b          gear0b          vss {cwire}
Cw_gear1b          gear1b          vss {cwire}
Cw_gear2b          gear2b          vss {cwire}
Cw_source_bias     source_bias     vss {cwire}
Cw_replica_source  replica_source  vss {cwire}
Cw_replica_mid     replica_mid     vss {cwire}
Cw_replica_sink    replica_sink    vss {cwire}
Cw_miller          miller          vss {cwire}
Cw_dummy           dummy           vss {cwire}
Cw_reference       reference       vss {cwire}
Cw_source_gate1    source_gate1    vss {cwire}
Cw_source_drain1   source_drain1   vss {cwire}
Cw_sink_gate1      sink_gate1      vss {cwire}
Cw_sink_drain1     sink_drain1     vss {cwire}
Cw_source_gate2    source_gate2    vss {cwire}
Cw_source_drain2   source_drain2   vss {cwire}
Cw_sink_gate2      sink_gate2      vss {cwire}
Cw_sink_drain2     sink_drain2     vss {cwire}
Cw_source_gate4    source_gate4    vss {cwire}
Cw_source_drain4   source_drain4   vss {cwire}
Cw_sink_gate4      sink_gate4      vss {cwire}
Cw_sink_drain4     sink_drain4     vss {cwire}

.ends naiad_cp
