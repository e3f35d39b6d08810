* ----------------------------------------------------------------------------
* naiad_cp_amp.sp : rail-to-rail current-mirror amplifier of the pump
* ----------------------------------------------------------------------------
.subckt naiad_cp_amp inp inn out ibias vdd vss

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
Nbias                 ibias             ibias      vss               vss nmos_lvt   nfin=4   l=42n  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ input diode
Ntail_n               tail_n            ibias      vss               vss nmos_lvt   nfin=4   l=42n  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ 1:1, NMOS pair tail
Nleg                  bias_p            ibias      vss               vss nmos_lvt   nfin=2   l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ half the input current
Nbias_p               bias_p            bias_p     vdd               vdd pmos_lvt   nfin=2   l=42n  asej={2*jarea} adej={2*jarea} psej={2*jperim} pdej={2*jperim}      delvtrand={mm*mmsig1/sqrt(2)*agauss(0,1,1)}   $ matches the leg
Ntail_p               tail_p            bias_p     vdd               vdd pmos_lvt   nfin=4   l=42n  asej={4*jarea} adej={4*jarea} psej={4*jperim} pdej={4*jperim}      delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}   $ 2:1, PMOS pair tail equal to the NMOS tail

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* The NMOS pair covers the top of the input range and the PMOS pair the
* bottom.
Npair_np              pull_up           inp        tail_n            vss nmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ weak inversion, works down to 0.15 V
Npair_nn              mirror_p          inn        tail_n            vss nmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ as its partner
Npair_pp              pull_down         inp        tail_p            vdd pmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ weak inversion, works up to 0.55 V
Npair_pn              mirror_n          inn        tail_p            vdd pmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ as its partner

* ----------------------------------------------------------------------------
* Loads and cross mirrors
* ----------------------------------------------------------------------------
* Each inn-side current is copied into the opposite diode, so both pairs
* add at the output. Diode fins follow the resting currents, which keeps
* the pair drains level.
Nload_up_drain        pull_up           pull_up    load_up_mid       vdd pmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ carries one tail at rest
Nload_up_source       load_up_mid       pull_up    vdd               vdd pmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ stacked for output resistance
Nload_mirror_p_drain  mirror_p          mirror_p   load_mirror_p_mid vdd pmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ carries half a tail
Nload_mirror_p_source load_mirror_p_mid mirror_p   vdd               vdd pmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ stacked for output resistance
Ncross_p_drain        pull_down         mirror_p   cross_p_mid       vdd pmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ 1:1 copy into the NMOS diode
Ncross_p_source       cross_p_mid       mirror_p   vdd               vdd pmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ stacked for output resistance
Nload_down_drain      pull_down         pull_down  load_down_mid     vss nmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ carries one tail at rest
Nload_down_source     load_down_mid     pull_down  vss               vss nmos_slvt  nfin=16  l=42n  asej={16*jarea} adej={16*jarea} psej={16*jperim} pdej={16*jperim}  delvtrand={mm*mmsig1/sqrt(16)*agauss(0,1,1)}  $ stacked for output resistance
Nload_mirror_n_drain  mirror_n          mirror_n   load_mirror_n_mid vss nmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ carries half a tail
Nload_mirror_n_source load_mirror_n_mid mirror_n   vss               vss nmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ stacked for output resistance
Ncross_n_drain        pull_up           mirror_n   cross_n_mid       vss nmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ 1:1 copy into the PMOS diode
Ncross_n_source       cross_n_mid       mirror_n   vss               vss nmos_slvt  nfin=8   l=42n  asej={8*jarea} adej={8*jarea} psej={8*jperim} pdej={8*jperim}      delvtrand={mm*mmsig1/sqrt(8)*agauss(0,1,1)}   $ stacked for output resistance

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
Nout_p_drain          out               pull_up    out_p_mid         vdd pmos_slvt  nfin=64  l=42n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}  delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}  $ 4:1, sources 4 tails
Nout_p_source         out_p_mid         pull_up    vdd               vdd pmos_slvt  nfin=64  l=42n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}  delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}  $ stacked for output resistance
Nout_n_drain          out               pull_down  out_n_mid         vss nmos_slvt  nfin=64  l=42n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}  delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}  $ 4:1, sinks 4 tails
Nout_n_source         out_n_mid         pull_down  vss               vss nmos_slvt  nfin=64  l=42n  asej={64*jarea} adej={64*jarea} psej={64*jperim} pdej={64*jperim}  delvtrand={mm*mmsig1/sqrt(64)*agauss(0,1,1)}  $ stacked for output resistance

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_tail_n             tail_n            vss {cwire}
Cw_tail_p             tail_p            vss {cwire}
Cw_bias_p             bias_p            vss {cwire}
Cw_pull_up            pull_up           vss {cwire}
Cw_pull_down          pull_down         vss {cwire}
Cw_mirror_p           mirror_p          vss {cwire}
Cw_mirror_n           mirror_n          vss {cwire}
Cw_load_up_mid        load_up_mid       vss {cwire}
Cw_load_mirror_p_mid  load_mirror_p_mid vss {cwire}
Cw_cross_p_mid        cross_p_mid       vss {cwire}
Cw_load_down_mid      load_down_mid     vss {cwire}
Cw_load_mirror_n_mid  load_mirror_n_mid vss {cwire}
Cw_cross_n_mid        cross_n_mid       vss {cwire}
Cw_out_p_mid          out_p_mid         vss {cwire}
Cw_out_n_mid          out_n_mid         vss {cwire}

.ends naiad_cp_amp
