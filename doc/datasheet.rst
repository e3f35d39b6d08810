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
range, and three TSPC divide-by-2/3 cells behind a retimer of the project's
own flip-flops close the loop. A current reference with a buffered vmid
biases every block. No kit standard cell is placed in the IP.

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
pd              in    powers the bias and the V-to-I down, which stops the ring
clk_out         out   tile clock, 2.0 to 3.75 GHz into 20 fF
div_clk         out   divided clock, high for four output periods each cycle
vdd, vss        --    0.665 to 0.735 V supply and ground
=============== ===== =================================================================

3. Operation
============

The loop is started from a preset. The band and the control voltage that give
N x 250 MHz are set, preset_en is released with the pump in the fast gear,
and after 64 reference cycles the pump returns to the narrow gear. The
closed-loop runs follow this sequence at N = 15 (Section 7).

A new ratio is put on p0 to p2 and n_req is toggled one reference cycle
later. The divider synchronises n_req with two flip-flops on the falling edge
of its output, loads the held ratio at a point of the cycle where no 2/3 cell
samples it, and returns n_ack two to three divided periods after the toggle.
Every divided cycle therefore runs at either the old or the new ratio.

The logic that sequences start-up, the band search, lock detection and gear
changes is not built yet. The rules that it must follow, taken from the
design review (the review table, findings R12 to R17), are:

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
naiad_cp          three branches, dummy node held by amplifier 1, PMOS gate servoed    159 uW
                  through a replica by amplifier 2
naiad_lpf         7 kohm, 22 pF and 0.37 pF, transmission-gate preset to vmid          none
naiad_vi          offset NMOS gated by pd, complementary tuning pair behind a          in the ring
                  transmission gate, 20 uA floor from the bias
naiad_ring_stage  current-starved inverter, l = 42 nm, MOS-capacitor band bank whose   in the ring
                  switched-off plates are parked at vdd
naiad_ring        five stages, starving mirrors, two-inverter output tap               308 uW
naiad_div23       TSPC 2/3 cell with one-period count and modulus states               in naiad_div
naiad_dff         static master-slave flip-flop of clocked inverters                   in naiad_div
naiad_xor2,       static gates of the retimer                                          in naiad_div
naiad_mux2
naiad_div         three cells, retimer of six naiad_dff, output buffer                 8.2 uW
naiad_bias        resistor-referred pump current, self-cascode device-referred         204 uW
                  currents, buffered vmid, start-up leg
naiad_outbuf      four tapered inverters                                               51 uW
naiad_inv         static inverter, the drivers and loads of the benches                --
================= ==================================================================== =============

Block powers are from each block's own bench at tt (Section 6). The ring's
figure is its bench's mean supply current, with the V-to-I, in band 15 at
0.55 V (5.15 GHz), above 3.75 GHz. The whole PLL locked at 3.75 GHz draws
0.70 mW at tt (Section 7).

5. Sign-off rows
================

The table below gives every row of the specification with its state in the
sign-off configuration signoff/naiad_step.toml. Figures are from the
schematic, at tt / ss / ff, from the bench named in the first column, as
printed by ``signoff run signoff/naiad_step.toml`` in the CI run (.ci/run on a
clean clone, 2026-12-20, 16.3 minutes in all). The loop rows come from the
loop bench's two runs (Section 7): lock and static phase error from the
settling run, count, sign and power from the whole transistor PLL.

=========================== ===================== ==========================
Row (bench)                 Limit                 State
=========================== ===================== ==========================
range_low (vco)             at most 2.0 GHz       met: 1.726 / 1.551 / 1.834
                                                  GHz
range_high (vco)            at least 3.75 GHz     met: 5.144 / 4.071 / 6.522
                                                  GHz
band_overlap (vco)          at least 10 %         met: 51.8 / 52.8 / 48.8 %
pump_mismatch (pump)        at most 2 %           met: 0.109 / 0.79 / 0.045 %
lock_typical (loop)         at least 32 cycles    met: 168 cycles at tt
lock_corners (loop)         at least 32 cycles    met: 168 / 168 / 157
                                                  cycles
static_phase_error (loop)   at most 10 ps         met: 4.03 / 0.44 / 5.82
                                                  ps
loop_transistor_count       0 periods             met: 0 / 0 / 0
(loop)
loop_transistor_sign (loop) 0 checks              met: 0 / 0 / 0
power (loop)                at most 12 mW         met: 0.698 mW at tt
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

The stretch rows (relock_stretch, jitter_stretch) are not measured, because
the model is not built. The power row is the supply power of the whole
transistor PLL at 3.75 GHz into 20 fF, over the ten periods of the transistor
runs; it includes no logic.

6. Block benches
================

Every block has a short bench of its own in benches/, driven through the
project's own inverter (naiad_inv) and loaded by its next stage or an
equivalent real load. The figures below were printed by ``signoff sim
signoff/naiad_step.toml BENCH --corner C`` at each corner (schematic). Where
a bench was changed after a corner was run, the table says which corners
were rerun.

6.1 Detector
------------

The pfd bench runs one 26 ns transient that shifts fb's phase each period.
The table is from the bench with kit-inverter drivers. With naiad_inv as the
drivers it was rerun at tt only, where every pulse width moved by under
0.02 ps (reset delay 37.24 ps).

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
code from 1 to 7, with up alone and dn alone on. The pump takes its bias
current from naiad_bias, as in the loop. The currents and power were read at
tt only.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
worst systematic mismatch, %               0.109    0.79     0.045
ibias_cp from naiad_bias, uA               20.24    16.06    26.57
up / dn current at code 1, 0.35 V, uA      20.52 /  --       --
                                           20.51
up / dn current at code 4, 0.35 V, uA      82.06 /  --       --
                                           82.03
dummy node error, idle, mV                 2.16     --       --
power at code 1, uW                        159      --       --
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
bias power, uW (tt with ibias_amp removed) 204      189      242
wake after pd falls (ibias_cp at 90 %), ns 43       55       33
outbuf rise / fall into 20 fF, ps          11.1 /   16.4 /   7.6 /
                                           10.9     15.1     8.0
outbuf power at 3.75 GHz, uW               51       45       59
========================================== ======== ======== ========

6.4 Divider
-----------

The div bench runs fin at 3.75 GHz through naiad_inv drivers, loads the
ratios 15, 8, 9, 10, 11, 12, 13 and 14 in turn through the n_req handshake,
and repeats N = 15 at 6 GHz. div is loaded by a naiad_inv for the detector
and a naiad_dff clock pin for the logic. The bench takes chgtol of 1e-16 C,
since the divider's nodes hold about 0.2 fC (doc/notes, divider bench stopped
with its step at the limit).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
ratio at N = 15 and N = 8                  15, 8    15, 8    15, 8
ratios 8 to 15 that divide wrongly         0        0        0
ratio at N = 15, fin 6 GHz                 15       15       15
n_req to n_ack, ns                         9.75     9.78     9.72
ratio after the change                     8        8        8
power at N = 15, uW                        8.17     7.15     9.89
CPU time, s                                299      316      543
========================================== ======== ======== ========

The ff run shared the machine with other runs. Alone, the same deck took
304 s.

6.5 V-to-I and ring
-------------------

The vi bench sweeps vctrl from 0 V to vdd. The ring bench runs bands 0, 7
and 15 with the V-to-I and naiad_bias, and one run with pd high. The ring
figures at tt are from the bench after the band capacitors were parked at
vdd (doc/notes, switched-off band capacitors drift the ring's frequency). The
ss and ff columns of the frequencies are from the earlier ring stage and were
not rerun; the power-down case was run at every corner.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
itune at 0 / 0.35 / 0.55 V, uA             192 /    139 /    269 /
                                           233 /    165 /    335 /
                                           265      187      384
least gain of itune from 0 V to vdd, /V    0.355    0.414    0.286
itune with pd high, vctrl = vdd, uA        0.18     --       --
band 0 at 0.35 V, GHz                      1.874    1.662    2.024
band 7 at 0.35 V, GHz                      2.551    2.380    3.066
band 15 at 0.15 / 0.55 V, GHz              4.247 /  4.751 /  7.156 /
                                           5.147    5.486    8.723
ring edges after 1 ns with pd high         0        0        0
supply with pd high, uA                    0.08     0.77     0.01
========================================== ======== ======== ========

6.6 Oscillator bench
--------------------

The vco bench (benches/vco.py, sign-off bench vco) runs the ring with the
V-to-I, naiad_bias, the output buffer into 20 fF and the divider's first 2/3
cell, for all 16 bands at seven control voltages (0, 0.15, 0.25, 0.35, 0.45,
0.55 V and vdd). Local Kvco/f is d(ln f)/dV between neighbouring points.
Every run starts from the settled bias: a 600 ns run of the bias, V-to-I and
ring mirrors gives their node voltages, which are held while ngspice finds
the operating point. The bench prints the bias outputs at the first counted
edge as a share of their settled values, and the change of frequency between
the first and the last two ring periods. Ring periods alternate by about
0.3 %, because the divider's first cell loads every other period, so they are
compared in pairs.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
lowest band at 0.15 V, GHz                 1.726    1.551    1.834
highest band at 0.55 V, GHz                5.144    4.071    6.522
least overlap of adjacent bands, %         51.8     52.8     48.8
least band span, % of centre               16.9     14.5     20.0
local Kvco/f over 0.15 to 0.55 V, /V       0.382 to 0.303 to 0.448 to
                                           0.530    0.466    0.606
least local Kvco/f from 0 V to vdd, /V     0.295    0.283    0.294
bias outputs at the first edge, % of       99.995   100.000  99.988
settled, least
frequency change, first to last periods,   0.010    0.009    0.030
%, largest
settled ibias_vi and ibias_ring, uA        20.13    19.80    20.78
========================================== ======== ======== ========

Parking the switched-off band capacitors at vdd lowered the top band (5.14
GHz at tt against 6.88 GHz before) and the band spans, and raised the
overlaps. range_low, range_high and band_overlap hold at every corner; the
highest band at ss clears 3.75 GHz by 8.6 %. The narrowest band spans 14.5 to
20.0 % of its centre, short of the 22 % of the plan's range budget, and the
local Kvco/f at ss falls to 0.30 /V, under the 0.35 /V that the loop budget
assumes. Both bear on the model's rows, which are not built yet.

At the tt process and 0.7 V, band 7 at 0.35 V ran at 2.944 GHz at -40 C and
2.578 GHz at 100 C (ring bench with the earlier ring stage, ``--at
temp=-40,100``), a drift of 14 % that is larger than half a band's span. This
is finding R15 of the design review, and it stays open.

7. Closed loop
==============

The loop bench (benches/loop.py, sign-off bench loop) judges the closed loop
at N = 15 by two runs, because the whole transistor loop takes over an hour
a corner. Every run starts from the operating point of the bias, pump,
filter and V-to-I at its corner, settled in a 600 ns run of those blocks
alone (benches/settle.py) and held while ngspice finds the run's own
operating point.

1. The band and a first control voltage for 3.75 GHz come from the
   oscillator bench's deck: the band whose frequency at vmid lies nearest
   3.75 GHz, as the band search chooses it, and the control voltage to within
   0.5 mV by false position on ln f. The same deck then gives the band's
   frequency at 0, 0.15, 0.25, 0.35, 0.45, 0.55 V and vdd.
2. A pilot runs the whole naiad_pll from that point with ref_clk low and the
   pump at code 0. n_req toggles at 0.5 ns, and every divided period after
   n_ack must hold 15 ring periods, or the bench fails. The pilot gives the
   divided edges, the divider's delay, duty and edge into the div_clk load,
   and the frequency of the whole PLL. Where that is more than 0.05 % from
   3.75 GHz, the control voltage is corrected and the pilot repeated.
3. The settling run has the detector, pump (both amplifiers), filter and
   bias on transistors, and a phase integrator in place of the oscillator
   and divider (benches/standins/naiad_osc_div.sp). Its frequency against
   vctrl is the band's curve of step 1, scaled to the pilot's frequency, and
   its edge is the pilot's divided edge. It starts from the control voltage
   for lock with a 250 ps phase error in the fast gear (code 4), returns to
   the narrow gear (code 1) after 64 cycles, and ends at 700 ns.
4. The transistor runs are the whole naiad_pll started in lock from the
   pilot's divided edges, the reference 20 ps early and, as a separate job,
   20 ps late, for ten reference cycles in the narrow gear. A first reference
   edge clears the detector while the pump is still off, so no divided edge
   waits in it, and the pump is enabled before the first counted cycle. The
   two runs are identical up to the early run's first counted edge, so the
   preset error, static phase error and leakage cancel in their comparison.

The table below gives the figures of the runs at each corner (loop bench,
tt / ss / ff, signoff/naiad_step.toml, schematic), as printed in the CI run
named in Section 5.

=================================== ============ ============ ============
Figure                              tt           ss           ff
=================================== ============ ============ ============
preset band                         13           15           11
preset vctrl from the vco deck, V   0.2862       0.3634       0.3029
vctrl for lock after the pilot, V   0.2910       0.3682       0.3041
pilot's error from 3.75 GHz, %      0.00576      -0.00098     -0.00324
n_ack after the start, ns           9.265        9.317        9.216
divider delay, ps                   84.42        109.26       64.74
divided edge into div_clk's load,   8.17         10.47        5.55
ps
divided duty                        0.2663       0.2660       0.2663
first phase error, ps               -250.14      -250.01      -250.35
locked cycles, of 175               168          168          157
static phase error, ps              4.034        0.438        5.824
decay constant, ns                  13.33        13.63        10.48
count errors, of 10 cycles          0            0            0
phase gap early minus late, first   40.48 /      40.05 /      40.26 /
/ last cycle, ps                    24.95        20.30        14.71
vctrl gap early minus late, mV      0.228        0.196        0.423
sign errors, of 2 checks            0            0            0
power, mW                           0.698        0.556        0.928
step limit, whole PLL / settling    5 / 5        5 / 5        3 / 4
run, ps
CPU of the two pilots, s            86 + 127     78 + 124     137 + 243
CPU early / late run, s             309 / 315    301 / 304    322 / 318
CPU of the settling run, s          605          627          662
time points early run / settling    11,797 /     11,806 /     19,546 /
run                                 142,124      142,126      177,125
bench's wall time, minutes          14.4         14.8         16.2
=================================== ============ ============ ============

The sign row holds when the early run ends with the higher voltage on the
filter's large capacitor and the gap between the runs' phase errors shrinks
from its first cycle to its last. With the sign of the loop reversed the gap
would grow to about 83 ps, by the design review's estimate (finding R26; not
run here). Run times are the analysis seconds that ngspice reports for each
run of one thread, while the three corners and the oscillator bench shared
the eight cores. The wall time is that of the bench from its start to its
last line, against the 30 minutes that the configuration gives it. An
earlier CI run of the same decks, which printed the same figures, took 26.6
minutes in all, with the loop bench at 24.5 / 24.5 / 26.1 minutes and 1.2 to
2.6 times the analysis seconds, while a whole transistor run shared the
machine for its first minutes; the ff corner then kept 3.9 minutes of
margin. On one core the tt corner's five runs take 1,442 s (24 minutes) of
analysis in the CI run of Section 5 and 2,575 s (43 minutes) in the earlier
one, plus the preset's oscillator runs and the settled starts, which are not
timed on their own. The bench runs the settling run beside the pilots and
the early and late runs side by side.

The settling run is still moving at its end: the ff phase error falls from
6.8 ps at 354 ns to 5.7 ps at 674 ns (read from the settling run's phase
record, phase.csv, of the ff run made with ``signoff sim``). The static phase
error is the mean over the last 32 cycles, as the row defines it.

At ff the whole PLL takes a 3 ps step limit and the settling run a 4 ps
limit, because at 5 ps both stopped with a time step too small at a
divided edge (doc/notes, whole PLL at ff stops at its first divided edge).

The lock-transient plot (doc/plots/lock_transient_tt.png), written by
``make run``, shows the settling run at tt and the phase errors of the two
transistor runs.

7.1 Whole transistor run
------------------------

``make loop-full CORNER=tt`` runs the whole naiad_pll on transistors for
700 ns from the same start as the settling run, outside sign-off: the loop
bench writes its deck after the pilot, and ngspice runs it directly. Its
snapshot, pilots and run take a 3 ps step limit at every corner. It was run
three times at tt, one after the other: the first shared the machine with a
CI run for its last minutes, and the others ran alone. The table gives each
run's outcome as its report printed it (``python3 benches/loop.py
--report``); model_error_pct is not printed, because the model is not built.

=================================== ============ ============ ============
Figure                              5 ps         3 ps, pilot  3 ps
                                                 at 5 ps
=================================== ============ ============ ============
final time, ns                      264.43       700.00       700.00
                                    (stopped)
analysis time, s                    1054         3063         2780
time points                         53,682       235,589      235,581
vctrl for lock after the pilot, V   0.2910       0.2910       0.2874
first counted error, ps             --           -275.6       -248.1
locked cycles, of 170               --           161          163
static phase error, ps              --           2.748        2.634
decay constant, ns                  --           15.83        13.26
=================================== ============ ============ ============

The first run stopped at 264.43 ns with a time step too small on ref_bar, as
the ff pilot had at 5 ps (doc/notes, whole 700 ns run at tt stops at 264
ns), and its report failed, as it must; up to its stop its phase errors
followed the settling run's. The second run exposed that the ring's
frequency moves with the step limit, about 0.2 % between 5 and 3 ps, so
the third run takes its pilot at 3 ps too.

The third run is the record: 163 of its 170 counted cycles are locked and
its static phase error is 2.63 ps, against 168 cycles and 4.03 ps in the
settling run at tt (CI run, Section 5). Compared cycle by cycle with the
settling run's phase record (two records read side by side, outside the
bench), its phase error stays within 3 ps of the settling run's up to
cycle 75 (about 300 ns), and the largest gap is 7.0 ps at cycle 147 (2.8 %
of the 250 ps step), where the whole run has drifted to -2.7 ps while the
settling run holds +4.2 ps. That slow drift after about 400 ns has no
counterpart in the settling run, and its cause has not been traced. This
comparison is not model_error_pct, which compares the model with these
runs.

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
reason, and CI prints that list. The main open items are:

- the phase-domain model and its rows (phase margin, bandwidth, relock,
  jitter, agreement with the transistor loop), and with it the ring's noise
  estimate that sets its current,
- the logic, its bench and its flow,
- the pump's random mismatch, which came to 8 to 41 % in six fixed seeds of
  the pump bench at tt with mm = 1, run outside sign-off, against the 5 % of
  the specification's mismatch run (no pump_mc bench yet),
- the band span (14.5 % at ss against the plan's 22 %), the local Kvco/f of
  0.30 /V at ss, and the ring's drift over temperature,
- the divider's short-pulse bench and its run from the ring's top band,
- the margins with every wire load doubled and the crossing runs,
- the cause of the time-step stops on the reference's driver nodes, at ff
  and in the whole run at tt at 5 ps (Section 7),
- the step limit at which the ring's frequency converges: it moves about
  0.2 % between 5 and 3 ps (Section 7.1), which the model's fit has to take
  into account.
