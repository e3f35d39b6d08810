* ----------------------------------------------------------------------------
* naiad_osc_div.sp : behavioural oscillator and divider, phase integrator
* ----------------------------------------------------------------------------
* The deck defines fosc(v), the oscillator's frequency against vctrl, and the
* params ndiv, fref, duty, rise_width, fall_width and phase0, all fitted on
* the loop bench's own oscillator and divider runs at the corner.
.subckt naiad_osc_div vctrl div vdd vss

* excess phase of the divided clock over fref, in cycles
* Only the excess is integrated, so the node stays near zero and the
* solver's relative tolerance does not turn into phase error.
Bexcess  0       excess  I = fosc(v(vctrl))/{ndiv} - {fref}
Cexcess  excess  0       1

* divided clock
* centre runs from -0.5 to 0.5 over a cycle, zero in the middle of the high
* phase. Its wrap falls in the middle of the low phase, where div is flat.
Bphase   phase   0       V = {fref}*time + v(excess) + {phase0}
Bcentre  centre  0       V = v(phase) - {duty/2} + 0.5 - floor(v(phase) - {duty/2} + 0.5) - 0.5
Bdiv     div     vss     V = v(vdd) * 0.25 * (1 + tanh((v(centre) + {duty/2})/{rise_width}))
+                            * (1 + tanh(({duty/2} - v(centre))/{fall_width}))

.ends naiad_osc_div
