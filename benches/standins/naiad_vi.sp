* ----------------------------------------------------------------------------
* naiad_vi.sp : behavioural stand-in of the V-to-I
* ----------------------------------------------------------------------------
.subckt naiad_vi vctrl itune ibias vdd vss
Rbias ibias vss 15k

* 100 uA at 0.35 V, offset of 1.3 V
Bvi itune vss I = 100u*(max(v(vctrl), 0) + 1.3)/1.65
.ends naiad_vi
