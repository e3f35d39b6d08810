* ----------------------------------------------------------------------------
* naiad_lpf.sp : behavioural stand-in of the loop filter
* ----------------------------------------------------------------------------
.subckt naiad_lpf vctrl preset_en vmid vdd vss
R1 vctrl zero {7k*rscale}
C1 zero vss {22p*cscale}
C2 vctrl vss {0.37p*cscale}
Spreset vctrl vmid preset_en vss preset_switch
.model preset_switch sw(vt={vdd/2} vh=0.01 ron=200 roff=1e12)
.ends naiad_lpf
