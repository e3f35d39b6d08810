* ----------------------------------------------------------------------------
* naiad_cp.sp : behavioural stand-in of the charge pump
* ----------------------------------------------------------------------------
.subckt naiad_cp up upb dn dnb gear0 gear1 gear2 out ibias vdd vss

* bias input held like a diode load
Rbias ibias vss 15k

* 20 uA a unit, binary gear code, soft switch edges
Bpump vss out I = 20u*(u(v(gear0)-vdd/2) + 2*u(v(gear1)-vdd/2) + 4*u(v(gear2)-vdd/2))
+ * (0.5*(1+tanh((v(up)-vdd/2)*40)) - 0.5*(1+tanh((v(dn)-vdd/2)*40)))
.ends naiad_cp
