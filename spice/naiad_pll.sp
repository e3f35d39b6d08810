* ----------------------------------------------------------------------------
* naiad_pll.sp : analog top of the clock generator
* ----------------------------------------------------------------------------
.subckt naiad_pll ref_clk p0 p1 p2 n_req n_ack gear0 gear1 gear2
+ band0 band1 band2 band3 preset_en pd clk_en clk_out div_clk vdd vss

* bias and vmid
Xbias  ibias_cp ibias_vi ibias_ring vmid pd vdd vss naiad_bias

* detector, pump, filter
Xpfd   ref_clk div_clk preset_en up upb dn dnb vdd vss naiad_pfd
Xcp    up upb dn dnb gear0 gear1 gear2 vctrl ibias_cp vdd vss naiad_cp
Xlpf   vctrl preset_en vmid vdd vss naiad_lpf

* oscillator
Xvi    vctrl itune ibias_vi pd vdd vss naiad_vi
Xring  band0 band1 band2 band3 itune ibias_ring pd ring_out vdd vss naiad_ring

* divider, output gate and buffer
Xdiv   ring_out p0 p1 p2 n_req n_ack div_clk vdd vss naiad_div
Xgate  ring_out clk_en gated vdd vss naiad_clkgate
Xout   gated clk_out vdd vss naiad_outbuf

* logic clock root
* The logic's root clock buffer stands for its clock pins on div_clk.
Xclock_root  div_clk clock_root vdd vss naiad_inv

* wire load, ports
Cw_ref_clk     ref_clk     vss {cwire}
Cw_p0          p0          vss {cwire}
Cw_p1          p1          vss {cwire}
Cw_p2          p2          vss {cwire}
Cw_n_req       n_req       vss {cwire}
Cw_n_ack       n_ack       vss {cwire}
Cw_gear0       gear0       vss {cwire}
Cw_gear1       gear1       vss {cwire}
Cw_gear2       gear2       vss {cwire}
Cw_band0       band0       vss {cwire}
Cw_band1       band1       vss {cwire}
Cw_band2       band2       vss {cwire}
Cw_band3       band3       vss {cwire}
Cw_preset_en   preset_en   vss {cwire}
Cw_pd          pd          vss {cwire}
Cw_clk_en      clk_en      vss {cwire}
Cw_clk_out     clk_out     vss {cwire}
Cw_div_clk     div_clk     vss {cwire}

* wire load, inner nets
Cw_up          up          vss {cwire}
Cw_upb         upb         vss {cwire}
Cw_dn          dn          vss {cwire}
Cw_dnb         dnb         vss {cwire}
Cw_vctrl       vctrl       vss {cwire}
Cw_vmid        vmid        vss {cwire}
Cw_itune       itune       vss {cwire}
Cw_ring_out    ring_out    vss {cwire}
Cw_gated       gated       vss {cwire}
Cw_ibias_cp    ibias_cp    vss {cwire}
Cw_ibias_vi    ibias_vi    vss {cwire}
Cw_ibias_ring  ibias_ring  vss {cwire}
Cw_clock_root  clock_root  vss {cwire}
.ends naiad_pll
