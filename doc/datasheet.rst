..
   ----------------------------------------------------------------------------
   datasheet.rst : naiad-step clock generator datasheet
   ----------------------------------------------------------------------------

=========================================
naiad-step per-tile clock generator
=========================================

1. Description
==============

naiad-step is an integer-N charge-pump PLL with a banded ring oscillator,
designed on the ASAP7 PDK at 0.7 V (plus or minus 5 %) from -40 to 100 C. It
multiplies a 250 MHz reference by N = 8 to 15 and drives a 20 fF tile clock
buffer at 2.0 to 3.75 GHz. A tri-state NAND detector drives a dual-amplifier
matched charge pump with three binary-weighted branches, so the loop can run
in a fast gear (80 uA) while N changes and in a narrow gear (20 uA) once it
has settled. A second-order passive filter sets vctrl, a V-to-I turns it into
the starving current of a five-stage ring whose 4-bit band bank sets the
range, and three TSPC divide-by-2/3 cells behind a retimer of kit flip-flops
close the loop. A current reference with a buffered vmid biases every block.

All figures in this datasheet are from schematic simulation in ngspice 45
with the kit's BSIM-CMG models, 0.15 fF of wire load on every local net
(spice/wires_x1.sp) and no mismatch, unless a table says otherwise. Nothing is
drawn, so no figure comes from an extracted layout.

2. Ports
========

The analog top is the subcircuit naiad_pll. Its ports are listed below.

=============== ===== =================================================================
Port            Dir   Function
=============== ===== =================================================================
ref_clk         in    250 MHz reference
p0, p1, p2      in    ratio bits, N = 8 + 4 p2 + 2 p1 + p0, held steady by the logic
n_req, n_ack    in,   ratio request toggle and its acknowledge from the divider
                out
gear0 to gear2  in    pump branches of 20, 40 and 80 uA (narrow code 1, fast code 4)
band0 to band3  in    band code, a higher code gives a higher frequency
preset_en       in    holds the detector in reset and ties vctrl to vmid
pd              in    powers the bias, and with it every analog block, down
clk_out         out   tile clock, 2.0 to 3.75 GHz into 20 fF
div_clk         out   divided clock, high for four output periods each cycle
vdd, vss        --    0.665 to 0.735 V supply and ground
=============== ===== =================================================================

3. Operation
============

The loop is started from a preset. The band and the control voltage that give
N x 250 MHz are set, preset_en is released with the pump in the fast gear,
and after 64 reference cycles the pump returns to the narrow gear. The
closed-loop bench follows exactly this sequence at N = 15 (Section 7).

A new ratio is put on p0 to p2 and n_req is toggled one reference cycle
later. The divider synchronises n_req with two flip-flops on the falling edge
of its output, loads the held ratio at a point of the cycle where no 2/3 cell
samples it, and returns n_ack two to three divided periods after the toggle.
Every divided cycle therefore runs at either the old or the new ratio.

The logic that sequences start-up, the band search, lock detection and gear
changes is not built yet. The rules that it must follow, taken from the
design review (doc/design_review.rst, findings R12 to R17), are:

- During preset, once div_clk runs, the current ratio is requested and n_ack
  is awaited before the first band count.
- The fast-gear code is clamped to 4 and the narrow-gear code to 1 to 4.
- The Gray count of the lock detector is captured on the falling ref_clk edge.
- Each band's usable span keeps a reserve for temperature and supply drift.
- Lock is cleared on every loss of lock, and count differences accumulate
  across windows.
- The ratio is held through a band search, and the latest valid request is
  applied once the table is complete.

4. Blocks
=========

Each block is one subcircuit in spice/, named as the cell. The table below
gives each cell's function and its power at the typical corner.

================= ==================================================================== =============
Cell              Design                                                               Power (tt)
================= ==================================================================== =============
naiad_pfd         NAND detector of lvt devices, symmetric reset NOR, two-inverter      2.6 uW
                  reset delay, transmission-gate complements
naiad_cp_amp      single-stage amplifier with complementary slvt input pairs           in naiad_cp
naiad_cp          three branches, dummy node held by amplifier 1, PMOS gate servoed    158 uW
                  through a replica by amplifier 2
naiad_lpf         7 kohm, 22 pF and 0.37 pF, transmission-gate preset to vmid          none
naiad_vi          offset NMOS with its gate at vdd, complementary tuning pair,         in the ring
                  20 uA floor from the bias
naiad_ring_stage  current-starved inverter, l = 42 nm, MOS-capacitor band bank          in the ring
naiad_ring        five stages, starving mirrors, two-inverter output tap               335 uW
naiad_div23       TSPC 2/3 cell with one-period count and modulus states               in naiad_div
naiad_div         three cells, retimer of six kit flip-flops, output buffer            9.5 uW
naiad_bias        resistor-referred pump current, self-cascode device-referred         212 uW
                  currents, buffered vmid, start-up leg
naiad_outbuf      four tapered inverters                                               51 uW
================= ==================================================================== =============

Block powers are from each block's own bench at tt (Section 6). The ring's
figure is its bench's mean supply current, with the V-to-I and the tap's
loads, in band 15 at 0.55 V (6.96 GHz), far above 3.75 GHz.

5. Sign-off rows
================

The table below gives every row of the specification with its state in the
sign-off configuration signoff/naiad_step.toml. Figures are from the
schematic, at the corners named, from the bench named in the first column.

=========================== ===================== ==========================
Row (bench)                 Limit                 State
=========================== ===================== ==========================
range_low (vco)             at most 2.0 GHz       met: 1.655 / 1.382 / 1.831
                                                  GHz at tt / ss / ff
range_high (vco)            at least 3.75 GHz     met: 6.880 / 5.098 / 8.959
                                                  GHz
band_overlap (vco)          at least 10 %         met: 25.3 / 33.6 / 20.2 %
pump_mismatch (pump)        at most 2 %           met: 0.109 / 0.654 /
                                                  0.047 %
lock_typical (loop)         at least 32 cycles    pending, run stops at
                                                  281.7 ns at tt
lock_corners (loop)         at least 32 cycles    pending
static_phase_error (loop)   at most 10 ps         pending
power (loop)                at most 12 mW         pending, no complete run
model_agreement (loop)      at most 20 %          pending, no model
fast_gear_phase_margin,     model rows            pending, no model
fast_gear_bandwidth,
relock, jitter (model)
pump_mismatch_run (pump_mc) at most 5 %           pending, no bench
reference_spur (spur)       at most -35 dBc       pending, no bench
divider_no_short_pulse      0 pulses              pending, no bench
(divider)
logic and flow rows         as the specification  pending, no logic
=========================== ===================== ==========================

The figures of the met rows come from ``signoff sim
signoff/naiad_step.toml BENCH --corner C`` at each corner. The stretch rows
(relock_stretch, jitter_stretch) are not measured, because the model is not
built.

6. Block benches
================

Every block has a short bench of its own in benches/, driven through kit
inverters and loaded by its next stage or an equivalent real load. The
figures below were printed by ``signoff sim signoff/naiad_step.toml BENCH
--corner C`` at each corner (schematic).

6.1 Detector
------------

The pfd bench runs one 26 ns transient that shifts fb's phase each period.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
in-phase up and dn pulse (reset delay), ps 37.2     50.4     28.4
up pulse, fb 100 ps late, ps               138.2    151.3    129.2
dn pulse, fb 100 ps early, ps              138.2    151.4    129.2
up minus dn, fb 10 ps late, ps             10.39    10.38    10.41
up, dn under hold, mV                      0.8      0.7      0.9
power, uW                                  2.61     2.24     3.23
========================================== ======== ======== ========

The reset delay leaves the 30 to 50 ps range of the plan at ss (50.4 ps) and
ff (28.4 ps). Neither limit is a row of the specification.

6.2 Charge pump
---------------

The pump bench sweeps out from 0.15 to 0.55 V in 25 mV steps for every gear
code from 1 to 7, with up alone and dn alone on.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
worst systematic mismatch, %               0.109    0.654    0.047
up / dn current at code 1, 0.35 V, uA      20.28 /  20.36 /  20.30 /
                                           20.27    20.27    20.30
up / dn current at code 4, 0.35 V, uA      81.10 /  81.00 /  81.20 /
                                           81.07    80.95    81.18
dummy node error, idle, mV                 2.17     1.92     2.46
power at code 1, uW                        158      143      173
========================================== ======== ======== ========

6.3 Filter, bias and output buffer
----------------------------------

The lpf bench presets vctrl from each rail through naiad_bias's vmid. The
bias bench loads each output with a diode-connected nmos_lvt of four fins.
The outbuf bench drives 20 fF at 3.75 GHz.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
preset settling from 0 V / vdd, ns         0.9 /    2.7 /    0.6 /
                                           3.7      4.0      3.0
preset off-state leakage at 0.55 V, nA     0.43     3.73     0.57
ibias_cp, uA                               20.05    15.87    26.35
ibias_cp x 7 kohm x rscale, V              0.140    0.133    0.148
ibias_vi and ibias_ring, uA                20.00    19.68    20.64
vmid, V                                    0.350    0.331    0.367
bias power, uW                             212      189      242
wake after pd falls (ibias_cp at 90 %), ns 43       55       33
outbuf rise / fall into 20 fF, ps          11.1 /   16.4 /   7.6 /
                                           10.9     15.1     8.0
outbuf power at 3.75 GHz, uW               51       45       59
========================================== ======== ======== ========

6.4 Divider
-----------

The div bench runs fin at 3.75 GHz and 6 GHz through kit inverters, and
changes the ratio from 15 to 8 through the n_req handshake.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
ratio at N = 15 and N = 8                  15, 8    15, 8    15, 8
ratio at N = 15, fin 6 GHz                 15       15       15
n_req to n_ack, ns                         8.99     9.05     8.95
ratio after the change                     8        8        8
power at N = 15, uW                        9.45     8.17     11.30
========================================== ======== ======== ========

6.5 V-to-I and ring
-------------------

The vi bench sweeps vctrl from 0 V to vdd. The ring bench runs bands 0, 7
and 15 at 0.15, 0.35 and 0.55 V with ideal 20 uA bias sources.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
itune at 0 / 0.35 / 0.55 V, uA             192 /    139 /    269 /
                                           233 /    165 /    335 /
                                           265      187      384
least gain of itune from 0 V to vdd, /V    0.355    0.414    0.286
band 0 at 0.15 / 0.55 V, GHz               1.873 /  1.662 /  2.024 /
                                           2.044    1.795    2.236
band 7 at 0.35 V, GHz                      2.754    2.380    3.066
band 15 at 0.15 / 0.55 V, GHz              5.886 /  4.751 /  7.156 /
                                           6.959    5.486    8.723
========================================== ======== ======== ========

6.6 Oscillator bench
--------------------

The vco bench (benches/vco.py, sign-off bench vco) runs the ring with the
V-to-I, naiad_bias, the output buffer into 20 fF and the divider's first 2/3
cell, for all 16 bands at nine control voltages from 0 V to vdd. Local
Kvco/f is d(ln f)/dV between neighbouring points.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
lowest band at 0.15 V, GHz                 1.655    1.382    1.831
highest band at 0.55 V, GHz                6.880    5.098    8.959
least overlap of adjacent bands, %         25.3     33.6     20.2
least band span, % of centre               18.1     17.8     19.8
local Kvco/f over 0.15 to 0.55 V, /V       0.401 to 0.363 to 0.444 to
                                           0.517    0.519    0.543
least local Kvco/f from 0 V to vdd, /V     0.273    0.309    0.247
========================================== ======== ======== ========

The narrowest band spans 17.8 to 19.8 % of its centre, depending on the
corner, short of the 22 % of the plan's range budget. The overlap row holds at
every corner because the band steps are small.
The local gain stays inside the 0.35 to 0.75 /V that the loop budget
assumes.

At the tt process and 0.7 V, band 7 at 0.35 V runs at 2.944 GHz at -40 C and
2.578 GHz at 100 C (ring bench, ``--at temp=-40,100``), a drift of 14 % that
is larger than half a band's span. This is finding R15 of the design review,
and it stays open. In the same run at -40 C, the band 15 point failed its
operating point, so that crossing is not complete.

7. Closed loop
==============

The loop bench (benches/loop.py, sign-off bench loop) runs the whole
transistor deck naiad_pll at one corner with N = 15. It takes the band and a
first control voltage from the oscillator bench's search for 3.75 GHz, then
finds the control voltage again on the loop deck itself, with the pump at
code 0 and ref_clk held low, to within 0.5 mV. A pilot run from the preset
gives the first divided edge, and the reference's first edge is placed 250 ps
after it. The loop then runs in the fast gear (code 4), returns to the narrow
gear (code 1) on the falling reference edge after 64 cycles, and ends at
700 ns. Codes reach the deck as preset levels through kit inverters, and the
tile clock drives 20 fF.

The run starts from zero volts with initial values on the filter, the
detector and the ring, because the whole deck has no operating point that
ngspice can find. The bias and the pump's servo therefore settle during the
first cycles of the fast gear.

The loop does not yet reach 700 ns on transistors. The table below gives
what the tt run showed before it stopped (loop bench, tt,
signoff/naiad_step.toml, schematic).

=============================================== ==========================
Figure                                          tt
=============================================== ==========================
preset band, control voltage                    band 11, 0.350 V
preset runs on the loop deck                    4 (0.306, 0.348, 0.350,
                                                0.350 V)
first phase error                               -263 ps
largest phase error, fast gear                  -900 ps
phase error at the gear change (cycle 64)       -132 ps
vctrl from 60 ns to the stop                    0.25 to 0.28 V
stop                                            281.7 ns, time step too
                                                small at a falling div_clk
                                                edge
=============================================== ==========================

The control voltage settled about 75 mV under the preset, because the preset
was timed while the bias was still waking up (doc/notes, loop preset measured
while the bias wakes up). The loop was therefore still settling from a 3 %
frequency error when it stopped, and it gave no locked cycles, static phase
error or power. The rows lock_typical, power, lock_corners and
static_phase_error stand in signoff/pending with these reasons. The 282 ns
that the tt run reached took 33 minutes of wall-clock time for its one
ngspice process on a loaded machine, so the whole 700 ns run would take well
over the 30 minutes that a corner should take.

The lock-transient plot (doc/plots/lock_transient_tt.png) is written by
``make run`` once the tt run reaches its end.

7.1 Bring-up on stand-ins
-------------------------

The loop was first closed with every block replaced by a behavioural
stand-in (benches/standins/), and the blocks were then swapped for their
transistors. The table below lists the runs of the loop bench at tt on the way.
The stand-in runs used an earlier step setting (2 ps, chgtol of 1e-18), so
their run times are not comparable with the transistor run.

=============================== ======== ========= ======== ========
Blocks on transistors           locked   static    decay    CPU
                                cycles   error ps  ns       s
=============================== ======== ========= ======== ========
none                            57       5.85      237      not kept
detector                        62       2.94      243      873
detector, pump                  88       5.90      238      2182
detector, pump, filter, bias    none     none      none     over 2400
every block                     table    table     table    table
                                above    above     above    above
=============================== ======== ========= ======== ========

The run with the detector, pump, filter and bias on transistors was stopped
by its 40 minute time-out before it ended, so it gave no figures.

The stand-ins are an XSPICE detector with a 35 ps reset delay, a behavioural
pump, an ideal filter with a switch, a V-to-I and ring built on d_osc, a
d_fdiv divider, and resistor bias sources. The runs with stand-ins kept the
same preset (band 13 of the stand-in ring at 0.336 V).

8. Wire load
============

Every figure above is taken with 0.15 fF on every local net. The margins with
every wire load doubled (``signoff sim ... -D wires=x2``, spice/wires_x2.sp)
have been run only for the detector, whose reset delay rises to 47.5 ps at
tt, 65.6 ps at ss and 35.3 ps at ff (pfd bench with doubled wires, schematic).
The other blocks are not yet run with doubled wires, and the item stands in
signoff/pending.

9. Open items
=============

Every row of the specification that is not met, every part not built yet and
every planted fault still to come is listed in signoff/pending with its
reason, and CI prints that list. The main open items of this first cut are:

- the phase-domain model and its rows (phase margin, bandwidth, relock,
  jitter, agreement with the transistor loop),
- the logic, its bench and its flow,
- the pump's random mismatch, which came to 8 to 41 % in six fixed seeds of
  the pump bench at tt with mm = 1, run outside sign-off, against the 5 % of
  the specification's mismatch run (no pump_mc bench yet),
- the band span (17.8 % at ss against the plan's 22 %) and the ring's drift
  over temperature,
- the closed loop on transistors, which stops at 281.7 ns at tt and starts
  from a preset timed during the bias wake-up,
- the closed loop at the slow and fast corners: at ff the run stops at
  1.57 ns with a collapsed time step, and at ss it reaches 700 ns with no
  locked cycle, vctrl running from the 0.396 V preset to 0.12 V and a final
  phase error of 903 ps (loop bench, ss and ff, signoff/naiad_step.toml, one
  run of .ci/run).
