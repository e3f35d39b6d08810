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
biases every block. No kit standard cell is placed in the IP. The logic in
rtl/ sequences start-up, the band search, lock detection, the gears and the
ratio handshake, and a phase-domain model in model/ gives the loop's margins,
relock and jitter from the blocks' own benches at each corner.

All figures in this datasheet are from schematic simulation in ngspice 45
with the kit's BSIM-CMG models, junction areas on every device (Section
4.1), 0.15 fF of wire load on every local net (spice/wires_x1.sp) and no
mismatch, unless a table says otherwise. A table run before the junction
areas were added says so. Nothing is drawn, so no figure comes from an
extracted layout.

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
pd              in    powers the bias, the V-to-I and the ring down
clk_en          in    output enable, retimed onto the ring's falling edge by
                      naiad_clkgate, so clk_out carries whole ring phases only
clk_out         out   tile clock, 2.0 to 3.75 GHz into 20 fF
div_clk         out   divided clock, high for four output periods each cycle
vdd, vss        --    0.665 to 0.735 V supply and ground
=============== ===== =================================================================

The logic is the module naiad_logic in rtl/. Its ports are listed below.
Outputs that drive the analog top change on the falling ref_clk edge, away
from the detector's pulses.

=============================== ====== ===== ==============================================
Port                            Dir    Width Function
=============================== ====== ===== ==============================================
ref_clk, rst_n                  in     1     reference, asynchronous reset released through
                                             two flip-flops
div_clk                         in     1     divided clock, clocks the edge counter
n_ratio                         in     4     requested N, taken once stable for two cycles
gear                            in     3     narrow-gear code, clamped to 1 to 4
reg_addr, reg_wdata, reg_we     in     4, 8, register port on ref_clk
                                       1
reg_rdata                       out    8     register read data
p, n_req                        out    3, 1  ratio bits (N = 8 + p) and the request toggle
n_ack                           in     1     the divider's acknowledge
band, gear_sel, preset_en, pd   out    4, 3, analog controls
                                       1, 1
lock, lol, cal_fail, bad_ratio  out    1     locked, sticky loss of lock, no band reaches
                                             the target, rejected ratio
clk_en                          out    1     output enable, low from reset, high from lock
                                             until a band search, band change, gated
                                             step or loss of lock
=============================== ====== ===== ==============================================

The registers are listed below. Addresses not listed read 0.

======= =========== ======== ==========================================================
Address Name        Reset    Function
======= =========== ======== ==========================================================
0x0     CONTROL     0x01     bit 0 starts a new band table on loss of lock, bit 1
                             (write 1) starts one now
0x1     STATUS      0x20     lock, lol, cal_fail, bad_ratio, preset_en, pd and clk_en
                             in bits 0 to 6, lol and bad_ratio cleared by writing 1
0x2     FAST_CODE   4        fast-gear code, writes clamped to 1 to 4
0x3     FAST_HOLD   64       reference cycles in the fast gear after a ratio change
0x4     SPAN_HALF   7        counts of a 64-cycle window by which the nearest band may
                             miss the target before cal_fail is set
0x5     KEEP        24       bound, in 1/256 of the target, within which a ratio
                             change keeps its band, one count of the table charged
0x6     BAND        0        band in use (read only)
0x7     RATIO       0x88     applied N and the N at which the table was counted
0x8     INDEX       0        band table index
0x9     COUNT       0        count of band INDEX (read only)
0xA     NARROW      --       narrow code in use, the clamped gear input (read only)
0xB     STATE       0        sequencer state (read only)
0xC     RESERVE     3        drift reserve, in counts, charged to bands centred below
                             the target and to bands more than RESERVE above it
0xD     PRESET_HOLD 255      preset length after a band change, minus one, in
                             reference cycles, writes below 255 raised to 255
0xE     GATE        14       a step up into this N or above is taken with clk_en
                             low
======= =========== ======== ==========================================================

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

Reset holds pd, which powers the analog blocks down. After release the bias
and vmid settle for 64 reference cycles, and the logic asserts preset_en,
which holds the detector in reset and ties vctrl to vmid. Once div_clk runs,
the requested ratio is loaded through n_req and n_ack before the first band
is counted. Each band then settles for 16 cycles and its div_clk edges are
counted for 64 cycles by a counter clocked by div_clk, whose Gray-coded value
is captured on the falling ref_clk edge. The band whose count lies nearest
the target wins, and a band counted below the target is charged the drift
reserve, because the ring slows as it heats. A band counted more than the
reserve above the target is charged the same, because its lock point would
lie near the bottom of the pump's matched range. If no band comes within
SPAN_HALF counts, cal_fail is set and lock is never flagged. Otherwise the
preset is released in the fast gear, held there for FAST_HOLD cycles, and
the pump returns to the narrow gear.

A new ratio is accepted once it has been stable for two cycles and the
previous request has been acknowledged, and it is held through a band
search. The band in use is kept when its count, with one count of the
table's quantisation charged, lies within KEEP/256 of the new target: the
fast gear is selected, p changes, and n_req toggles one cycle later. At the
reset value of 24 every step kept on the band tables of tt, ss and ff locks
inside 0.15 to 0.55 V, over which the pump is matched, and at 25 one locks
outside it (doc/notes, keep test admitted lock points outside the pump's
range). Otherwise lock is cleared,
preset_en is asserted, the band is switched, and the preset is held for 256
cycles (PRESET_HOLD), so that the filter's large capacitor reaches vmid
through the series resistor (doc/notes, preset leaves C1 far from vmid),
before the loop restarts in the fast gear. No shorter hold is accepted,
because the preset bench puts C1 within 1 mV of vmid only after the whole
256 cycles, at tt and ff (0.49 and 0.013 mV), and leaves it 3.53 mV away at
ss. A second ratio request that the new band does not keep, or a
re-selection written during the hold, goes straight on to the next choice
or search with the preset still held, so the preset is never released for
less than the fast hold. The ratio bits keep their reset value through the
bias wait, and the first request of the preset sends the requested ratio,
because the divider's retimer keeps its state through a reset and may
answer a toggle that was never sent (RATIO reads 8 in the bias wait).

The tile sees the ring through naiad_clkgate, which passes whole ring phases
only. clk_en is low from reset and rises on the falling ref_clk edge after
lock is flagged. Before a band search, a band change or a gated step the
sequencer lowers clk_en and waits until it has been low for three cycles, so
the band and preset move four cycles and the new ratio three and a half
cycles after its fall. A step up into N of GATE or above is gated, because in
its first cycles the fast gear's pulses through R lift vctrl for a few
nanoseconds, and before the junction areas a step from 14 to 15 peaked at
3.86 to 4.01 GHz in the model (doc/notes, ratio steps past 3.75 GHz with the
output gate open). In the model the gated steps kept on the present band
tables peak at 3.67 GHz at tt (13 to 14) and 3.86 GHz at ss (14 to 15), and
at ff no kept step is gated (Section 8).
Steps down and steps up into a lower N keep clk_en high. Inside the gate
the enable passes two flip-flops on the ring's falling edge and a latch that
is open while the ring's output is low, so an enable launched at any phase
of the ring changes the output only while it is low.

Lock asserts after four consecutive 256-cycle windows in which the div_clk and
ref_clk counts agree. It is cleared at once by a ratio change, a band change,
a preset or reset. Loss of lock is a window whose difference, summed with the
differences of the windows before it, reaches two, or eight windows (2,048
cycles) of tracking without lock, which is how a relock that cannot reach its
frequency shows (doc/notes, relock that cannot reach its frequency was never
flagged). While locked the sum leaks one count toward zero after 64 windows in
a row without a difference, so two isolated one-count events keep lock, while
a steady slip of one count in every 64 windows or faster still trips. It sets
the sticky lol flag, clears lock, lowers clk_en, and with CONTROL bit 0 set it
starts a new band table, which is how the design answers a drift larger than
the reserve (band 7 drifted 14 % from -40 to 100 C on the earlier ring
stage, and 8.0 to 11.8 % on the present ring, Section 6.6).

A stopped reference is caught by a watchdog clocked by div_clk. A three-bit
Johnson count on ref_clk passes two div_clk flip-flops, and six div_clk cycles
without a change raise the alarm, nine divided edges after the last reference
edge: 9.4 ns at the fastest divided clock (band 15 at vdd at ff, N = 8, 962
MHz) and 94 ns at the slowest (band 0 at 0 V at ss, N = 15, 95.3 MHz), from
the band tables in tests/cases (make band-table at 8b08235). At the fastest
the running reference moves the count every three to five cycles. The alarm
clears lock, forces lol and lowers clk_en at once through an asynchronous
reset, because a stopped ref_clk clocks nothing, and no band search starts
until the reference is back. A single runt reference edge is one count of slip
and is not caught (Section 9).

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
naiad_vi          offset NMOS gated by pd, tuning pair of 37 (PMOS) and 35 (NMOS)      in the ring
                  fins, the NMOS behind a transmission gate, floor mirrored 14 times
                  from the 20 uA bias, floor and offset gates filtered at 80 kHz,
                  filters bypassed for about 170 ns after power-down by a latched RC
                  timer
naiad_ring_stage  current-starved inverter of 168 and 84 fins, l = 42 nm, band bank    in the ring
                  of slvt MOS capacitors whose switched-off plates are parked at vdd
naiad_ring        five stages, starving mirrors from a 588-fin diode (2/7 of itune     4.24 mW
                  to a stage), filtered floor gate with its own bypass timer,
                  two-inverter output tap; pd clamps ibias and nbias, clears the
                  timer and holds the tap's output high
naiad_div23       TSPC 2/3 cell with one-period count and modulus states               in naiad_div
naiad_dff         static master-slave flip-flop of clocked inverters                   in naiad_div
naiad_xor2,       static gates of the retimer                                          in naiad_div
naiad_mux2
naiad_div         three cells, retimer of six naiad_dff, output buffer                 8.2 uW
naiad_bias        resistor-referred pump current, self-cascode device-referred         204 uW
                  currents, buffered vmid, start-up leg
naiad_clkgate     two naiad_dff on the ring's falling edge, naiad_latch open while the in the PLL
                  ring is low, naiad_nor2 gating the ring's inverted output
naiad_latch,      static inverting latch and two-input NOR of the gate                 in the gate
naiad_nor2
naiad_outbuf      four tapered inverters                                               51 uW
naiad_inv         static inverter, the drivers and loads of the benches                --
naiad_logic       SystemVerilog in rtl/, 360 flip-flops (33 on the falling edge) and   not measured
                  2,938 generic cells in a Yosys synthesis, no latch
================= ==================================================================== =============

Block powers are from each block's own bench at tt (Sections 6.1 to 6.5),
run before the junction areas were added and before the ring's redesign for
them, since no bench of the CI run prints a block's power. The ring's figure
is its bench's mean supply current, with the V-to-I, in band 15 at 0.55 V
(5.45 GHz then), above 3.75 GHz. The ring and V-to-I carry 14 times the
current of their first cut, for the jitter row (Section 8.1). The whole PLL
locked at 3.75 GHz draws 4.36 mW at tt with the output gate open (loop
bench, CI run of 8469fcc, Section 7).


4.1 Junctions and wire loads
----------------------------

Every device carries source and drain junction areas and perimeters scaled
by its fin count, from one geometry in spice/junctions.sp, which the
configuration includes. The kit's model cards leave the junction section
empty, so the BSIM-CMG defaults of the model apply to these areas. The
table below gives the geometry.

================================== ===================================
Quantity                           Value
================================== ===================================
fin pitch                          27 nm
diffusion length of one fin        34 nm
junction area of one fin           918 nm^2 (27 nm by 34 nm)
junction perimeter of one fin      27 nm, the outer edge alone
gate edge in the perimeter         no, and the sides are shared with
                                   the neighbouring fins
================================== ===================================

Every local net carries 0.15 fF of wire load (spice/wires_x1.sp), doubled by
spice/wires_x2.sp. Before the junctions
were added, band 15 at ss and 0.55 V read 4.332 GHz and band 0 at ss and
0.15 V 1.584 GHz (vco bench, ss, CI run of 10148a8). With them and the
bank unchanged they read 3.964 and 1.543 GHz (vco bench, ss, 2523488).

5. Sign-off rows
================

The table below gives every row of the specification, and the project's own
rows, with its state in the sign-off configuration signoff/naiad_step.toml.
Figures are at tt / ss / ff from the bench named in the first column, as
printed by ``signoff run signoff/naiad_step.toml`` in the CI run of 8469fcc
(.ci/run on a clean clone of 8469fcc, 2026-12-22 20:22 to 20:43 UTC,
20.3 minutes in all). That commit brings the junction areas on every
device, the ring redesigned for them, the sequencer's band choice in every
bench that locks the loop, KEEP at 24 and the settling run's stop from the
model. The model rows come from the phase-domain model with parameters from
the schematic (Section 8), the logic rows from a behavioural run (Section
9), and every other row from the schematic. The loop rows come from the loop
bench's two runs (Section 7): lock and static phase error from the settling
run, count, sign and power from the whole transistor PLL. The run ended
SIGNOFF OPEN, with 27 of the 31 rows met and the four others listed in
signoff/pending (pump_mismatch_run and the three rows of the flow).

=========================== ===================== ==========================
Row (bench)                 Limit                 State
=========================== ===================== ==========================
range_low (vco)             at most 2.0 GHz       met: 1.683 / 1.516 / 1.776
                                                  GHz
range_high (vco)            at least 3.75 GHz     met: 5.621 / 4.380 / 7.230
                                                  GHz
range_high_margin (vco,     at least 4.31 GHz     met: 5.621 / 4.380 / 7.230
project row)                                      GHz
band_overlap (vco)          at least 10 %         met: 52.9 / 53.0 / 51.4 %
fast_gear_phase_margin      at least 50 deg       met: 64.37 / 65.66 / 63.32
(model)                                           deg
fast_gear_bandwidth (model) at most 25 MHz        met: 12.98 / 10.03 / 16.10
                                                  MHz
narrow_gear_phase_margin    at least 45 deg       met: 64.37 / 65.66 / 63.11
(model, project row)                              deg
step_peak (model, project   at most 3.75 GHz      met: 3.131 / 3.352 / 2.955
row)                                              GHz
relock (model)              at most 1.0 us at ss  met: 0.818 us
relock_stretch (model)      at most 0.5 us at ss  missed: 0.818 us (stretch)
jitter (model)              at most 5.0 ps at ss  met: 3.17 ps
jitter_stretch (model)      at most 4.0 ps at ss  met: 3.17 ps (stretch)
pump_mismatch (pump)        at most 2 %           met: 0.109 / 0.79 / 0.045
                                                  %
pump_mismatch_run (pump_mc) at most 5 %           missed: 63.2 / 53.2 / 74.5
                                                  %, pending
reference_spur (spur)       at most -35 dBc       met: -105.8 / -85.4 /
                                                  -88.9 dBc
divider_no_short_pulse      0 pulses              met: 0 / 0 / 0
(divider)
divider_top_band (divider,  0 periods             met: 0 / 0 / 0
project row)
clkgate_runt_pulses         0 pulses              met: 0 / 0 / 0
(clkgate, project row)
ring_power_down_edges       0 edges               met: 0 / 0 / 0
(ring_pd, project row)
lock_typical (loop)         at least 32 cycles    met: 301 cycles at tt
lock_corners (loop)         at least 32 cycles    met: 301 / 362 / 240
                                                  cycles
static_phase_error (loop)   at most 10 ps         met: 2.64 / 3.62 / 2.94 ps
static_phase_drift (loop,   at most 0.5 ps        met: 0.005 / 0.003 / 0.002
project row)                                      ps
model_agreement (loop)      at most 20 %          met: 6.76 / 4.93 / 7.21 %
loop_transistor_count       0 periods             met: 0 / 0 / 0
(loop)
loop_transistor_sign (loop) 0 checks              met: 0 / 0 / 0
power (loop)                at most 12 mW         met: 4.36 mW at tt
logic_bench (logic)         0 checks              met: 0 of 970,564 checks
                                                  failed
lock_in_band_change (logic) 0 cycles              met: 0
logic_reset (logic)         0 outputs             met: 0
logic_setup_slack,          as the specification  pending, no flow script
logic_hold_slack,
logic_route (flow)
=========================== ===================== ==========================

The power row is the supply power of the whole transistor PLL at 3.75 GHz
into 20 fF, over the ten periods of the transistor runs, with the output
gate open, and includes no logic. range_high_margin holds the top band at
0.55 V to 4.31 GHz, 15 % above 3.75 GHz, so that a ring slowed by its
layout still covers 3.75 GHz at ss (design review R54). The three planted
faults of the configuration were caught in the same run: a swap of the
pump's servo inputs (pump_mismatch, 200.0 % at tt), a lock detector that
follows the sequencer's registered state (lock_in_band_change, 18
cycles) and swapped gates on the V-to-I's floor filter bypass, which leaves
the floor gate unfiltered in operation (jitter, 5.39 ps at ss).

5.1 CI run and CPU budget
-------------------------

CI runs ``make test`` on a clean clone: the Python packages, pytest, then
``signoff run`` whole. make test gives signoff half as many benches again as
the cores hold at each bench's pool (``BENCHES``: six benches side by side
with two ngspice runs each on eight cores, one bench with two runs on two
cores), since a bench runs a single deck through part of its run. The
benches beside the loop bench run at a lower priority, so it keeps its
cores. signoff runs the rows first and then reruns the rows of the planted
faults. Every command bench prints cpu_s, its own CPU and that of its
ngspice runs, and the loop bench one figure a run.

The CI run of this section took 20.3 minutes on the eight cores
(CI_RC=0, 20:18.13 of elapsed time and 8,050 CPU-seconds of user time by
/usr/bin/time): 0.4 for the system packages, the Python packages and
pytest, 18.4 for the rows and 1.6 for the faults. The rows' benches printed
128 CPU-minutes, tt / ss / ff in CPU-seconds: vco 153 / 174 / 144,
model 162 / 235 / 167, loop 1320 / 1355 / 1562, pump_mc 138 / 110 / 161, spur
92 / 98 / 96, divider 242 / 218 / 256, clkgate 267 / 258 / 282, ring_pd
25 / 24 / 23, logic 118. The loop bench at ff was the longest chain at
13.8 minutes of wall time, against the 30 that the configuration gives it.
The CI run of 10148a8, before the junction areas, took 38.5 minutes and
252 CPU-minutes on a machine on which every unchanged deck took about 1.5
times its CPU of the run before it, so the CPU figures of the two runs do
not compare the designs. A first CI run of these decks (419375d) failed at
tt only: its settling tail at 20 ps stopped with a time step too small, so
signoff voided every loop row at tt, and the tail now takes 16 ps at tt
(Section 7).

The table below gives each bench's CPU in the CI run of this section beside
its share, which is the plan's (naiad-step architecture, Section 10), and
says what each bench keeps.

================ ========= ===================== ==================================
Bench            Share a   CI run, CPU-minutes   What the bench keeps
                 corner    tt / ss / ff
================ ========= ===================== ==================================
vco              5         2.5 / 2.9 / 2.4       every band at 0.15 and 0.55 V,
                                                 five periods of a slower point
                                                 a run; Kvco/f moved to model
model            8         2.7 / 3.9 / 2.8       every band at vmid in two chains,
                                                 the gain at each lock point, the
                                                 relock band's whole curve, codes
                                                 1 to 4, the ratio steps, the
                                                 jitter estimate at ss with its
                                                 kicks in two runs
loop             28        22.0 / 22.6 / 26.0    every band at vmid, the two runs
                                                 as the plan gives them, the
                                                 settling run to its stop from
                                                 the model (1,230 / 1,480 /
                                                 980 ns), split at tt and ss;
                                                 a divider edge run, one pilot,
                                                 transistor runs from its state
pump_mc          5         2.3 / 1.8 / 2.7       20 seeds and the repeat, the up
                                                 and down sweeps of every code
spur             3         1.5 / 1.6 / 1.6       every band at vmid, balanced
                                                 lock in runs of 6 cycles at
                                                 trtol 1, gain from two points
divider          6         4.0 / 3.6 / 4.3       one chain, 8 to 15 and 8 to 9
                                                 both ways at two request phases,
                                                 three top-band periods a ratio
clkgate          2         4.5 / 4.3 / 4.7       two transients, 20 enable phases
                                                 on and off each; over its share
ring_pd          --        0.4 / 0.4 / 0.4       one power-down run
pump (deck)      --        not printed           the pump bench's DC sweeps
logic            10        2.0 (tt only)         the cocotb bench in three groups
                                                 side by side, the reset test
faults                     1.6 minutes of wall   pump deck at every corner, logic
                           time                  bench, model bench at ss
================ ========= ===================== ==================================

The drift and flow benches are not built yet. In this run every bench but
the clkgate bench kept within its share at every corner, and the clkgate
bench took 4.5 / 4.3 / 4.7 CPU-minutes against its 2 (doc/notes, gate bench's
lowest band stalls at its step limit). The loop bench's settling run took
688 / 723 / 724 CPU-seconds at tt / ss / ff, head and tail together.
The loop bench keeps its pool of two runs and its settling run beside them,
so on a two-core machine, which runs one bench at a time, it keeps three
ngspice runs on the two cores. The rows' 128 CPU-minutes of this run would
take at least 64 minutes on two cores by the CPU alone, against the 120
that CI allows. Such a run was not made.

6. Block benches
================

Every block has a short bench of its own in benches/, driven through the
project's own inverter (naiad_inv) and loaded by its next stage or an
equivalent real load. The figures below were printed by ``signoff sim
signoff/naiad_step.toml BENCH --corner C`` at each corner (schematic). Where
a bench was changed after a corner was run, the table says which corners
were rerun. The CI run of 8469fcc runs only the benches that give a row
(Sections 6.2, 6.6, 6.7 and 6.9 to 6.11). The pfd, lpf, bias, outbuf, div,
vi, ring and preset benches were last run before the junction areas were
added, and their tables keep those figures.

6.1 Detector
------------

The pfd bench runs one 26 ns transient that shifts fb's phase each period.
The table is from the bench with kit-inverter drivers, before the junction
areas were added. With naiad_inv as the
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

With the junction areas the model bench measures a reset delay of 42.25 /
57.59 / 31.83 ps at tt / ss / ff (Section 8), which leaves the 30 to 50 ps
range of the plan at ss. Neither limit is a row of the specification.

6.2 Charge pump
---------------

The pump bench sweeps out from 0.15 to 0.55 V in 25 mV steps for every gear
code from 1 to 7, with up alone and dn alone on. The pump takes its bias
current from naiad_bias, as in the loop. The worst mismatch is from the CI
run of 8469fcc (pump deck). The other figures were read before the junction
areas were added, and the currents and power at tt only.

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
The outbuf bench drives 20 fF at 3.75 GHz. The table was made before the
junction areas were added.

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
with its step at the limit). The table was made before the junction areas
were added. The divider bench of Section 6.9 gives the divider with them.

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

The vi bench sweeps vctrl from 0 V to vdd into a copy of the ring's tuning
diode, with an ideal 20 uA reference. The ring bench runs bands 0, 7 and 15
with the V-to-I and naiad_bias, and one run with pd high. The table gives
both benches on the ring and V-to-I scaled by 14, run after the 27.1-minute
CI run of 2026-12-21, before the ring took its pd port (``signoff sim
signoff/naiad_step.toml vi`` and ``ring``, schematic). With the port the ring
bench at tt gave the same band frequencies within 0.01 %, no edge with pd
high and 1.12 uA of supply with pd high, and the ring_pd bench gives the
power-down from a running ring (Section 6.11). Both runs were made before
the junction areas and before the ring's redesign for them (super-low
threshold band capacitors, a tuning pair of 37 and 35 fins and a mirror
diode of 588 fins, doc/notes, ring range with junction areas), so the
table describes the earlier ring. The vco bench (Section 6.6) gives the
present ring's range.

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
itune at 0 / 0.35 / 0.55 V, mA             2.69 /   1.95 /   3.77 /
                                           3.26 /   2.31 /   4.69 /
                                           3.71     2.62     5.38
least gain of itune from 0 V to vdd, /V    0.355    0.417    0.286
itune with pd high, worst over vctrl, uA   2.46     23.09    0.13
band 0 at 0.15 / 0.55 V, GHz               1.757 /  1.584 /  1.859 /
                                           2.083    1.833    2.274
band 7 at 0.35 V, GHz                      2.615    2.258    2.934
band 15 at 0.15 / 0.55 V, GHz              4.476 /  3.658 /  5.461 /
                                           5.451    4.335    6.880
ring and V-to-I supply, band 15, mA        6.06     4.37     8.66
ring edges after 1 ns with pd high         0        0        0
supply with pd high, uA                    1.61     10.58    0.19
========================================== ======== ======== ========

The vi bench's power-down figure comes from its ideal reference, which keeps
forcing 20 uA into the V-to-I's clamped diode, so the 56-fin floor device
conducts a little under its gate. In the PLL the bias cell stops that
current in power-down, and the ring bench, fed by naiad_bias, gives the
supply with pd high.

6.6 Oscillator bench
--------------------

The vco bench (benches/vco.py, sign-off bench vco) runs the ring with the
V-to-I, naiad_bias, the output buffer into 20 fF and the divider's first 2/3
cell, for all 16 bands at the edges of the tuning window, 0.15 and 0.55 V,
which give the range and overlap rows. Each run lasts five periods of a
slower point measured before it (the next lower band at the same control
voltage), and the frequency is counted over the first four periods from the
first rising edge. Ring periods alternate by about 0.3 %, because the
divider's first cell loads every other period, so an even count cancels it.
Every run starts from the settled bias: a 600 ns run of the bias, V-to-I and
ring mirrors gives their node voltages, which are held while ngspice finds
the operating point. The bench prints the bias outputs at the first counted
edge as a share of their settled values, and the change of frequency between
the first and the last two counted periods. The local Kvco/f needs inner
points and is measured by the model bench on the curves that the model uses
(Section 8). ``make band-table`` runs every band at 0, 0.15, 0.25, 0.35,
0.45, 0.55 V and vdd and writes the band table of tests/cases for the logic
bench. The present tables were written by it at 8b08235 (636 / 644 /
660 CPU-seconds at tt / ss / ff, outside sign-off).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
lowest band at 0.15 V, GHz                 1.683    1.516    1.776
highest band at 0.55 V, GHz                5.621    4.380    7.230
least overlap of adjacent bands, %         52.9     53.0     51.4
least band span, % of centre               20.2     16.9     24.4
bias outputs at the first edge, % of       99.999   99.999   99.998
settled, least
frequency change, first to last periods,   0.035    0.030    0.051
%, largest
settled ibias_vi and ibias_ring, uA        20.13    19.80    20.78
bench CPU, s                               153      174      144
========================================== ======== ======== ========

The table gives the CI run of 8469fcc (vco bench, schematic), on the ring
redesigned for the junction areas. range_low, range_high, range_high_margin
and band_overlap hold at every corner. The highest band at ss clears
3.75 GHz by 16.8 % and the 4.31 GHz of range_high_margin by 1.6 %, and the
lowest band at ff lies 11 % under 2.0 GHz. The narrowest band spans 16.9 %
of its centre at ss and 20.2 % at tt, short of the 22 % of the plan's range
budget, and 24.4 % at ff. The operating point at ff is found with the
bypass timers' wake nodes held at their settled rail as well as the bias
(doc/notes, oscillator operating point fails at ff).

At the tt process and 0.7 V, band 7 at 0.35 V ran at 2.944 GHz at -40 C and
2.578 GHz at 100 C (ring bench with the earlier ring stage, before the
junction areas, ``--at temp=-40,100``), a drift of 14 % that is larger than
half a band's span. On the redesigned ring, copies of the vco bench's deck
outside sign-off moved band 7 at fixed vctrl by -8.0 to -11.8 % from -40 to
100 C at each corner's supply (doc/notes, ring range with junction areas).
This is finding R15 of the design review. The logic answers it with a drift
reserve in the band choice and a new band table on loss of lock (Section 3),
and the drift of every band over temperature and supply is still to be
measured.

6.7 Pump mismatch run
---------------------

The pump_mc bench (benches/pump_mc.py) runs the pump bench's own deck, fed
by naiad_bias, over seeds 1 to 20 with delvtrand on every device at 20 mV for
one fin over the square root of its fin count, and takes the worst up/down
mismatch over gear codes 1 to 7 and vctrl from 0.15 to 0.55 V. Seed 1 is run
twice and must agree with itself. The table gives the CI run of 8469fcc
(pump_mc bench, schematic, fixed-seed mismatch).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
worst mismatch over 20 seeds, %            63.16    53.17    74.51
median over the seeds, %                   22.58    20.64    26.28
worst seed, code, vctrl                    18, 2,   18, 2,   18, 2,
                                           0.15 V   0.15 V   0.15 V
bench CPU, s                               138      110      161
========================================== ======== ======== ========

The row misses its 5 % at every corner. Most of the error is the threshold
mismatch of the replica's and the branches' current devices, which run near
weak inversion (gm/Id about 20 /V) for headroom, and which the servo, matching
only the replica, cannot see. Three attempts are recorded in doc/notes
(random up/down mismatch): a servo on the dummy node (2.6 % between the
idle currents over 20 seeds, but 177 % in the pump bench, whose DC sweeps
hold one switch on), four times the fins (43 % at tt) and series stacks
(4.1 % at tt but 11.4 % at ss, and no loop start). None is in the design.

6.8 Preset
----------

The preset bench (benches/preset.py, run with ``make preset``, no row) holds
the detector through preset_en with the pump at code 4 and the V-to-I as the
load, and starts vctrl and the filter's series node at 0 V and at vdd, with
the bias settled or released from power-down 64 cycles before. The figures
below are the worst over those starts: the settling of vctrl to within 5 mV
of vmid, its error at 16 cycles, and the series node's error at the logic's
256-cycle hold after a band change. They were printed by ``signoff sim
signoff/naiad_step.toml preset --corner C`` at each corner after the
27.1-minute CI run of 2026-12-21, before the junction areas were added
(preset bench, schematic).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
vctrl within 5 mV of vmid, ns              3.79     4.09     3.05
vctrl error after 16 cycles, mV            2.19     2.90     1.50
series node error after 256 cycles, mV     0.49     3.53     0.013
detector pulses during the preset          0        0        0
bench CPU, s                               971      857      1048
========================================== ======== ======== ========

After a 16-cycle hold the series node was still 193 to 251 mV from vmid, so
the logic holds the preset for 256 cycles after a band change (doc/notes,
preset leaves C1 far from vmid).

6.9 Divider bench
-----------------

The divider bench (benches/divider.py, sign-off bench divider) drives
naiad_div at 3.75 GHz through naiad_inv with its div_clk load, and changes
N through n_req and n_ack in one chain, 8, 15, 8, 9, 8, run twice, so that
the widest step and a step of one, up and down, each meet two request
phases: on the rising input edge and half an input period later. The
retimer samples n_req about 80 to 105 ps after a rising input edge and loads
the held bits two of its edges later, so the 2/3 cells meet a new ratio at
the same point of their count whatever the request's phase, and the two
phases put the request on either side of the sampling edge. Every divided
period must hold its loaded N, and no high or low phase may be shorter than
95 % of the shortest steady-state phase of the ratios involved. A second
run drives the divider from the ring itself in its top band at vctrl = vdd
and counts three divided periods at N = 15 and then at N = 8, each loaded
through n_req (design review R29). Once a ratio is loaded the ring and
divider repeat every divided period, so a miscount recurs in each. The
table gives the CI run of 8469fcc (divider bench, schematic).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
short phases over 8 changes                0        0        0
divided periods with a wrong count         0        0        0
shortest steady phase / narrowest seen, ps 1061.7 / 1060.1 / 1063.5 /
                                           1061.1   1060.1   1063.4
delay, input edge to div, ps               93.34    121.44   70.72
top band at vdd, GHz                       5.902    4.533    7.689
wrong counts from the top band             0        0        0
bench CPU, s                               242      218      256
========================================== ======== ======== ========

The bench takes 3.6 to 4.3 CPU-minutes a corner in that run, against the 6
of the plan. Its chain runs at a 5 ps step limit, and a wider limit or a
looser chgtol stopped it at ss with a time step too small on clkb (doc/notes,
divider bench CPU budget). The top-band run follows the ring's rate, 7.7 GHz
at ff, at 50 steps a ring period. The chain and the top-band run go
side by side (doc/notes, divider bench ran past its time limit at ss).

6.10 Reference spur
-------------------

The spur bench (benches/spur.py, sign-off bench spur) runs the detector,
the pump at code 1 fed by naiad_bias and the filter on transistors, loaded by
the V-to-I, with reference and divided edges from sources through naiad_inv
at the offset at which the net charge a cycle balances, found by a short
secant search on the drift of the series node over runs of 6 cycles. The
ripple on vctrl over the last 4 cycles of the run at the balance gives the
component at 250 MHz, and the ring in the sequencer's band for N = 15,
chosen from all 16 bands counted at vmid as in the loop bench (Section 7),
gives Kvco in the same bench, from the band search's point at vmid and one
50 mV towards the target. The spur is 20 log10(Kvco A1 / 2 fref), from the
fundamental alone. The runs in lock take trtol 1 and a 20 ps step limit.
At the default trtol and the loop decks' 5 ps limit the drift and ripple had
not converged in the step, so the search balanced a numerical charge error
with the real one and read the ripple about six times high at tt; at the
new setting a 2 ps run agrees within 0.3 % at tt and 0.1 % at ss (doc/notes,
spur bench's ripple followed the time step). The table gives the CI run of
8469fcc (spur bench, schematic).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
band (sequencer's rule)                    12       15       10
lock point, V                              0.3482   0.2205   0.3711
reference spur, dBc                        -105.76  -85.40   -88.89
Kvco, GHz/V                                2.157    1.616    2.534
ripple at 250 MHz, peak, uV                1.20     16.62    7.09
ripple, peak to peak, uV                   852      751      1316
balance offset at the sources, ps          -4.58    -6.14    -4.66
bench CPU, s                               92       98       96
========================================== ======== ======== ========

6.11 Output gate and ring power-down
------------------------------------

The clkgate bench (benches/clkgate.py, sign-off bench clkgate) drives
naiad_clkgate from the ring itself, with the V-to-I and naiad_bias from the
settled start, into naiad_outbuf and 20 fF, in the lowest band at 0.15 V and
the top band at vdd. clk_en comes through naiad_inv from a source that knows
nothing of the ring, and in one transient a band it rises and falls 20 times,
each edge moved by a twentieth of the ring's period from the one before, so
that the rises and the falls each cross a whole period. A runt is an output
phase, high or low, shorter than 90 % of the shortest phase of the ungated
ring in the same run. The enable's margin is the time from the latch's
output settling to the ring's next rising edge, in the top band. The
ring_pd bench (benches/ring_pd.py, sign-off bench ring_pd) runs band 7 at
0.55 V with the V-to-I and naiad_bias, raises pd, and counts the ring
output's edges from 1 ns after pd. The table gives the CI run of 8469fcc
(clkgate and ring_pd benches, schematic).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
lowest band at 0.15 V / top band at vdd,   1.683 /  1.516 /  1.776 /
GHz                                        5.908    4.542    7.685
runt phases, both bands                    0        0        0
output phases counted in each band         139      139      139
step of the enable's phase, % of a period  5.09 to  5.05 to  5.09 to
                                           5.19     5.14     5.21
delay, ring to gated output, ps            11.28    14.90    8.85
enable's margin to the ring's rise, top    28.5     33.3     22.7
band, ps
ring edges from 1 to 20 ns after pd        0        0        0
ring edges in the 2 ns before pd           9        8        11
clkgate bench CPU, s                       267      258      282
ring_pd bench CPU, s                       25       24       23
========================================== ======== ======== ========

The lowest band runs at a 4 ps step limit with chgtol 1e-18, because wider
limits stopped with a time step too small on the pd nodes of the bias and the
V-to-I, so the bench takes 4.3 to 4.7 CPU-minutes a corner against the plan's
2 (doc/notes, gate bench's lowest band stalls at its step limit). Left to the
plan's clamps on ibias and the floor filter's timer, the ring kept running for
32 ns after pd at tt, because the V-to-I's own filters drain through their
bypass switches, so pd also clamps the ring's nbias and holds its output tap
high (doc/notes, ring keeps running after power-down).

7. Closed loop
==============

The loop bench (benches/loop.py, sign-off bench loop) judges the closed loop
at N = 15 by two runs, because the whole transistor loop takes over an hour
a corner. Every run starts from the operating point of the bias, pump,
filter and V-to-I at its corner, settled in a 600 ns run of those blocks
alone (benches/common.py) and held while ngspice finds the run's own
operating point. The floor and offset gate filters of the ring and the
V-to-I are left out of the held nodes in every run of the whole PLL, so its
own operating point puts them at their DC value, which the 600 ns settle
leaves up to 0.28 mV short (doc/notes, whole run's static phase error
against the settling run's). The transistor runs drive clk_en high, so
their count and power include the output gate.

1. The band is the one the sequencer would take. Every band is counted at
   vmid with the model bench's own routine (one stepped-level run a band),
   and the sequencer's rule on those counts at N = 15, drift reserve
   included, picks the band (model.bands). The bench prints it as
   preset_band beside sequencer_band, the model bench's choice from the
   same table, and stops with an error if the two differ (doc/notes, loop
   and spur benches locked in a band the logic does not pick). The control
   voltage for 3.75 GHz is then found on the oscillator deck that the
   benches share, to within 0.5 mV by false position on ln f at a 2 ps
   step limit. One more point at 1 ps gives the share by which the ring
   runs slow at a coarser step limit. The same deck then gives the band's
   frequency at 0, 0.15, 0.25, 0.35, 0.45, 0.55 V and vdd, leaving out a
   point within 5 mV of one already measured.
2. Beside step 1, a divider edge run drives naiad_div from a clock at
   3.75 GHz through two of the project's inverters into the div_clk loads
   of naiad_pll (naiad_pfd itself and the logic's clock root), loads
   N = 15 through n_req and n_ack, and gives the divided clock's duty, rise
   and fall and the reference drivers' delay, at the whole PLL's step
   limit.
3. A pilot runs the whole naiad_pll from the point of step 1, moved by the
   step offset to the whole PLL's own step limit, with ref_clk low and the
   pump at code 0. n_req toggles at 0.5 ns, and every divided period after
   n_ack must hold 15 ring periods, or the bench fails. The pilot gives the
   divided edges, the divider's delay and the frequency of the whole PLL,
   and it keeps every node voltage of its run. Where its frequency is more
   than 0.05 % from 3.75 GHz, the control voltage is corrected and the pilot
   repeated.
4. The settling run has the detector, pump (both amplifiers), filter, bias
   and naiad_vi on transistors, with the V-to-I's pd and the ring's
   mirrors as its load, so vctrl carries the V-to-I's gate load and
   leakage. A phase integrator stands in for the oscillator and divider
   (benches/standins/naiad_osc_div.sp). Its frequency against vctrl is the
   band's curve of step 1, moved by the step offset, and its edge is that
   of the divider edge run, so it starts beside the pilot and does not wait
   for it. It starts from the control voltage of step 3's first pilot with
   a 250 ps phase error in the fast gear (code 4) and returns to the narrow
   gear (code 1) after 64 cycles.
5. The settling run's stop follows from the model's own settling run from
   the same start, run to 4 us. The stop is the first time from which the
   drift between the model's last two 32-cycle means stays within
   0.125 ps, a quarter of the static_phase_drift row, to the end of that
   run, plus two 32-cycle windows, rounded up to 10 ns. It is capped by
   process at 1,370 / 1,640 / 980 ns at tt / ss / ff, where the bench would
   pass its 30 minutes on the slowest machine recorded (the derivation is
   beside SETTLING_CAPS in the bench), and a capped stop is printed as such
   (doc/notes, settling run stopped before it had settled).
6. At tt and ss the settling run is split. Its head runs at the corner's
   step limit to 72.75 reference cycles from the first, nine cycles into
   the narrow gear, and writes every node to a state file. The narrow
   gear's tail restarts from that state at a longer limit, 16 ps at tt and
   24 ps at ss, and runs the head's settings again after a stall. At ff the
   run is whole at 9 ps, because every longer tail stalled on a divided
   falling edge (doc/notes, settling tail stalled at tt).
7. The transistor runs are the whole naiad_pll started in lock from the
   pilot's state 0.3 ns after its last divided edge, with the reference 20 ps
   early and, as a separate job, 20 ps late, for ten reference cycles in the
   narrow gear. A first reference edge clears the detector while the pump
   is still off, so no divided edge waits in it, and the pump is enabled
   before the first counted cycle. The two runs are identical up to the
   early run's first counted edge, so the preset error, static phase error
   and leakage cancel in their comparison.

The table below gives the figures of the runs at each corner (loop bench,
tt / ss / ff, signoff/naiad_step.toml, schematic), as printed in the CI run
of 8469fcc (Section 5).

=================================== ============ ============ ============
Figure                              tt           ss           ff
=================================== ============ ============ ============
preset band / sequencer's band      12 / 12      15 / 15      10 / 10
preset vctrl from the vco deck, V   0.3482       0.2209       0.3709
step offset at the whole PLL's      -0.226       -0.215       -0.051
limit, %
stand-in's frequency over the vco   0.99774      0.99785      0.99948
deck's (step offset)
the pilot's over the vco deck's     0.99781      0.99772      0.99971
vctrl for lock after the pilot, V   0.3521       0.2257       0.3716
pilot's error from 3.75 GHz, %      0.00922      -0.01710     0.02008
n_ack after the start, ns           9.210        9.258        9.179
divider delay in the pilot, ps      92.58        120.50       70.30
divided edge into div_clk's load,   7.59 / 7.43  9.89 / 8.63  5.69 / 5.10
rise / fall, divider edge run, ps
the pilot's rise, ps                8.26         10.99        5.45
divided duty, divider edge run /    0.2656 /     0.2651 /     0.2660 /
pilot                               0.2654       0.2651       0.2658
reference drivers' delay, ps        9.78         12.39        8.22
first phase error, ps               -250.22      -249.97      -249.67
model's settling time, ns           966          1,222        750
settling run's stop, ns             1,230        1,480        980
stop capped                         no           no           yes
locked cycles                       301          362          240
static phase error, ps              2.636        3.616        2.937
mean of the 32 cycles before, ps    -2.631       -3.613       -2.939
static phase drift, ps              0.005        0.003        0.002
model's static phase error, ps      0.020        0.289        0.009
decay constant, ns                  10.29        15.19        20.43
count errors, of 10 cycles          0            0            0
phase gap early minus late, first / 40.49 /      40.25 /      39.91 / 9.09
last cycle, ps                      16.20        23.01
vctrl gap early minus late, mV      0.260        0.196        0.394
sign errors, of 2 checks            0            0            0
power, mW                           4.36         2.98         6.44
model against the settling run, %   6.76         4.93         7.21
model's gap, last cycle, ps         16.32        23.02        11.16
model against the runs' gap, %      1.85         1.08         5.18
model_error_pct, worse of the two   6.76         4.93         7.21
step limit, whole PLL / settling    5 / 12 / 16  5 / 12 / 24  3 / 9 / --
head / tail, ps
CPU of the preset, s                169          180          201
CPU of the divider edge run, s      49           50           64
CPU of the pilot, s                 89           94           156
CPU early / late run, s             212 / 230    212 / 211    271 / 281
CPU of the settling run, head /     206 / 482    197 / 526    724 / --
tail, s
time points, settling head / tail   37,674 /     36,073 /     155,466 / --
                                    99,290       98,107
bench CPU, s                        1,320        1,355        1,562
bench's wall time, minutes          13.0         13.7         13.8
=================================== ============ ============ ============

The sign row holds when the early run ends with the higher voltage on the
filter's large capacitor and the gap between the runs' phase errors shrinks
from its first cycle to its last. With the sign of the loop reversed the gap
would grow to about 83 ps, by the design review's estimate (finding R26; not
run here), and the model's gap grows with the pump reversed in its tests.

model_error_pct is the worse of two comparisons. The model is run from the
settling run's start, gear switch included, with this bench's oscillator
curve as the stand-in takes it and the pump's up and down currents at codes 1
and 4, which the bench measures with naiad_bias (8 points from 0 V to vdd),
and its phase error is compared with the settling run's cycle by cycle, as a
share of the 250 ps step. The model's early-minus-late gap, from lock with
the reference 20 ps early and late, is compared with the transistor runs'
gap cycle by cycle, as a share of the 40 ps gap. The detector's reset delay
is the model's default of 40 ps here, since the loop bench does not measure
it.

Run times are the analysis seconds that ngspice reports for each run of one
thread, while the CI run kept about one ngspice run on each of the eight
cores. The wall time is that of the bench from its start to its last line,
against the 30 minutes that the configuration gives it. The bench keeps its
pool of two ngspice runs going in the CI run (Section 5.1), and the settling
run beside them: the divider edge run beside the preset, then the settling
run beside the pilot, the pump sweep and the early and late runs.

The static phase error is the mean over the last 32 cycles, as the row
defines it, and static_phase_drift the change of that mean from the 32
cycles before.

At ff the whole PLL takes a 3 ps step limit, because at 5 ps it stopped with
a time step too small at a divided edge (doc/notes, whole PLL at ff stops at
its first divided edge). The settling run takes chgtol 1e-16 and trtol 1
throughout, because with the default options at 5 ps the step limit set
every step and the record had not converged: at tt a 2 ps run gave a static
phase error of 5.36 ps against the 5 ps run's 1.89 ps (doc/notes, settling
run not converged in its time step). Its head takes 12 ps at tt and ss, and
9 ps at ff, where a 10 ps run with the stand-in fitted to the divider edge
run stalled at 11.2 ns with a time step too small (doc/notes, CI run held by
the loop bench's chain at ff). At tt the tail at 20 ps stalled 190 ns in on
ref_bar in the CI run of 419375d, and the tail's deck of that run read
within 0.01 ps of its 12 ps fallback at 14, 16 and 18 ps, every cycle
within 0.07 ps (doc/notes, settling tail stalled at tt). After a stall the
bench runs the next setting of its list and prints the one that ran, but
signoff voids a run whose command printed an ngspice error, so in sign-off
the first setting of each corner must run through.

Before the junction areas the settling run settled at 7.52 / 7.22 /
7.34 ps, at ss in band 14 (loop bench, CI run of 10148a8). The move to
the figures of the table has not been taken apart by source, since make
offset has not been run on the present design (Section 7.2).

The lock-transient plot (doc/plots/lock_transient_tt.png), written by
``make run``, shows the settling run at tt and the phase errors of the two
transistor runs. The committed plot was drawn by the same command
(``python3 -m model.plots``) from the loop bench's tt folder of the CI run
of 8469fcc.

7.1 Whole transistor run
------------------------

``make loop-full CORNER=tt`` runs the whole naiad_pll on transistors from the
same start as the settling run and for as long, outside sign-off: the loop
bench writes its deck after the pilot, and ngspice runs it directly. Its
snapshot, pilots and run take a 3 ps step limit at every corner. The target
also writes the model's run from the same start beside the deck, and the
report compares the two (full_model_error_pct), writes the run's phase record
and prints the means of its last two 32-cycle windows and their drift.
``python3 -m model.cycles`` compares two phase records cycle by cycle.

Every record of this section was made before the junction areas were added,
and no whole run has been made on the present design, whose settling run at tt
now stops at 1,230 ns. The 900 ns record was made at tt from 733a335, whose
circuits and whole deck are those of the CI run of 10148a8, outside CI, from
02:07 to 04:48 UTC. It shared the machine with other runs, and with the CI
runs from 03:59 on. The table gives it as its report printed it (``python3
benches/loop.py --report``), beside the 700 ns record of the design with the
gate and two of the design before the gate, one from the earlier start and one
with the floor and offset gate filters left to their operating point.

=================================== ========== ========== ========== ==========
Figure                              900 ns,    700 ns,    before the before the
                                    733a335    with the   gate,      gate,
                                               gate       earlier    filters at
                                                          start      DC
=================================== ========== ========== ========== ==========
final time, ns                      900.00     700.00     700.00     700.00
analysis time, s                    9296       5191       4827       4822
time points                         302,968    235,608    235,645    235,609
first counted error, ps             -248.29    -248.29    -248.38    -248.12
locked cycles                       214 of 220 164 of 170 164 of 170 164 of 170
static phase error, ps              7.090      5.245      5.769      5.387
mean of the window before the       -6.795     0.295      -0.013     0.160
last, ps
drift to the last window, ps        -0.296     -5.540     -5.756     -5.547
decay constant, ns                  11.25      11.54      11.38      11.53
full_model_error_pct, %             3.81       3.81       3.69       3.79
=================================== ========== ========== ========== ==========

Both runs have settled. The whole run's last two windows differ by 0.30 ps
and the settling run's of the CI run of 10148a8 at tt by 0.22 ps, under
the 0.5 ps of the static_phase_drift row. Over the same cycles 188 to 219
the whole run reads -7.090 ps and that settling run -7.510 ps, 0.42 ps
apart, and over cycles 156 to 187 -6.795 and -7.198 ps, 0.40 ps apart
(``python3 -m model.cycles`` on the two phase records). The settling run's
row figure, over its own last 32 cycles (193 to 224), is 7.519 ps. The two
700 ns records of the table had not settled, and their last windows moved
by 5.5 to 5.8 ps. Cycle by cycle the runs still part by up to 4.5 ps in the
early narrow gear, where the whole run holds a plateau and falls in steps,
which look like the whole run's own step error at its 3 ps limit with the
default options; a whole run at a tighter setting was not made.

The gap of about 5 ps that earlier records showed followed the settling
run's step setting (0.93 ps at 5 ps with the default options, 6.76 ps at
10 ps with chgtol 1e-16 and trtol 1) while the whole run stayed near 5.7 ps,
so it was the settling run's step error, since removed. The floor and offset
gate filters did start up to 0.28 mV from their DC value, worth a drift of
about 0.1 MHz a microsecond in all, and now start at it (doc/notes, whole
run's static phase error against the settling run's). Whole runs at ss and
ff have not been made since (signoff/pending, loop-static-gap-corners).

On the first-cut ring, a first whole run at a 5 ps limit stopped at
264.43 ns with a time step too small on ref_bar, as the ff pilot had at 5 ps
(doc/notes, whole 700 ns run at tt stops at 264 ns), and its report failed,
as it must. A second exposed that the ring's frequency moves with the step
limit, about 0.2 % between 5 and 3 ps, so the runs since take their pilot at
3 ps too.

7.2 Static phase error by source
--------------------------------

The settled static phase error of about -7.5 ps at tt lies in the pump.
``make offset`` runs the settling run's detector, pump, filter and bias
between driven clocks at tt in the narrow gear (code 1) at the settling
run's lock point (vctrl = 0.3718 V), and searches the divided edge at which
the net charge a cycle is zero. It then runs the pump alone with its switch
gates timed as in the lock. A term is given as t_div - t_ref at the
detector's inputs, the loop bench's sign, and a charge Q a cycle as
-Q / 20.624 uA, the narrow gear's mean current there. The table below gives
the terms (make offset at 7b68e0c, schematic, tt, 217 CPU-seconds, each run
a folder of build/offset).

============================================== ========= ===================
Source                                         Term, ps  Run
============================================== ========= ===================
edges into the detector's input inverters      +0.02     loop_search0
detector set paths (24.90 / 23.61 ps)          +1.29     loop_search0
detector release (21.61 / 20.45 ps)            -1.16     loop_search0
output switch drivers                          -0.82     loop_search0
pump DC mismatch over the pulse                -0.02     pump_dc
pump and filter leakage                        +0.10     idle
pump switching charge, inputs aligned          +2.80     pump_aligned
pump, down pulse leading by the static error   -0.47     pump_skew
dummy switch timing at the lock                -9.78     pump_lock1
sum of the terms                               -8.05
balance of the chain, stand-in's divided clock -7.49     loop_search0
not explained                                  +0.56
============================================== ========= ===================

The balance agrees with the settling run taken to 1.2 us (-7.49 ps), so the
closed loop adds nothing measurable. With the divided clock driven through
two inverters, as in the spur bench, the chain balances at -8.19 ps at the
detector's inputs and -9.21 ps at the sources, against -8.25 and -9.29 ps
in the spur bench. At the end of each pulse the dummy switches turn on 1.2
(up) and 1.4 ps (down) before the output switches turn off, and the pump's
term moves by 4.3 ps for each ps of either dummy's timing, because at code 1
all 84 fins of switch a side toggle while 12 carry current. A hand run with
the up dummy 0.86 ps earlier and the down dummy 0.86 ps later left the pump
with no net charge. That change was not made. The terms at ss and ff and
with doubled wire loads were not run (doc/notes, static phase error of the
loop by source).

On the present design the settling run's static phase error and the spur
bench's balance are compared at every corner (design review R49). The spur
bench locks the same band by the same rule, with its reference and divided
edges from sources through two of the project's inverters, and finds the
offset at which the net charge a cycle is zero. The table below gives both,
as t_div - t_ref, from the CI run of 8469fcc (loop and spur benches,
schematic).

========================================== ======== ======== ========
Figure                                     tt       ss       ff
========================================== ======== ======== ========
band                                       12       15       10
settling run, mean of the last 32 cycles,  -2.636   -3.616   -2.937
ps
spur bench's balance at the detector's     -3.525   -4.807   -3.735
inputs, ps
spur bench's balance at the sources, ps    -4.579   -6.144   -4.658
========================================== ======== ======== ========

The spur bench balances 0.80 to 1.19 ps further out than the settling run
at the detector's inputs. At 7b68e0c the chain of make offset balanced
0.70 ps further out with its divided clock driven through two inverters
than with the stand-in's edge, a shift of the same size as these gaps. No
run on the present design has separated the two.

8. Phase-domain model
=====================

The model (model/loop.py) takes every block's measured behaviour at its
corner: the frequency of each band against vctrl from 0 V to vdd, the pump's
up and down currents against vctrl for every gear code, the filter with
rscale and cscale, the detector's reset delay and the divider's delay. Its
linear part gives the open-loop gain with half a reference period of
sampling delay, and its large-signal part steps detector, pump, filter,
oscillator and divider from event to event, so that a relock, in which
Icp R reaches 0.56 V, is simulated with the pump current and the frequency
taken at the control voltage of the moment.

The model bench (benches/model_bench.py, sign-off bench model) measures
every band at vmid, the local gain at the lock point of each N from 8 to 15
in the band that the band search picks for it, from two control levels
20 mV either side of the lock point, and the whole curve from 0 V to vdd of
the band that holds the relock pair, the pump fed by naiad_bias (13 points
from 0 V to vdd, codes 1 to 4, every code that the logic can drive), the
detector into the pump's inputs and the divider at 3.25 GHz. The control
levels of a band are stepped within one transient, and each frequency is
counted over a pair of periods after the step has settled (doc/notes, model
bench over its CPU budget). The band for each N is the one
the logic picks, nearest the target at vmid with the drift reserve charged
to bands counted below it and to bands counted more than the reserve above
it, from the band counts that the table would hold
(model/bands.py mirrors the logic's search, keep test and gate with its
reset values, and a test holds them to the registers). Every step N to N + 1
from that band that the keep test keeps is run with the fast gear for 64
cycles and then the narrow gear, and its output frequency is read at every
piece of the model's integration, because the fast gear's pulses through R
lift vctrl against C2 for a few nanoseconds after each long detector pulse.
The row step_peak takes the highest over the steps that keep clk_en high.
Steps up into 14 and 15 are gated, because before the junction areas they
reached 3.75 to 4.01 GHz (doc/notes, ratio steps past 3.75 GHz with the
output gate open).
The step bands take the relock band's curve scaled through their own
measured points, which moved every peak by at most 5.6 MHz against whole
curves run outside the bench. The margins are taken at the lock point's local
Kvco and the mean of the up and down currents there. The relock steps N from
12 to 13 in the band that holds both frequencies inside 0.15 to 0.55 V,
with the new ratio loaded 24 ns after the request and the fast gear held 64
cycles, and ends when the frequency stays within 0.1 %. The table gives the
figures of the CI run of 8469fcc (model bench, tt / ss / ff,
signoff/naiad_step.toml, model with parameters from the schematic).

=================================== ============ ============ ============
Figure                              tt           ss           ff
=================================== ============ ============ ============
pump current, narrow / fast gear,   20.51 /      16.33 /      26.98 /
uA                                  82.04        65.04        107.91
detector reset delay, ps            42.25        57.59        31.83
divider delay, ps                   90.65        119.71       70.05
sequencer's band at N = 15          12           15           10
Kvco/f at the lock points, /V       0.515 to     0.398 to     0.659 to
                                    0.588        0.482        0.686
Kvco/f of the relock band, 0.15 to  0.462 to     0.408 to     0.509 to
0.55 V, /V                          0.557        0.493        0.673
least Kvco/f of the relock band,    0.317        0.307        0.316
0 V to vdd, /V
fast-gear margin, worst, deg        64.37        65.66        63.32
fast-gear bandwidth, MHz            11.06 to     7.99 to      15.14 to
                                    12.98        10.03        16.10
narrow-gear margin, worst, deg      64.37        65.66        63.11
narrow-gear bandwidth at code 1,    2.96         2.14         4.09
least, MHz
relock band                         10           12           8
relock 12 to 13, us                 0.638        0.818        0.470
peak vctrl in the relock, V         0.471        0.518        0.514
steps of one kept open / gated      3 / 1        3 / 2        2 / 0
highest output with clk_en high,    3.131 (11    3.352 (12    2.955 (10
GHz (step)                          to 12)       to 13)       to 11)
worst overshoot of an open step,    55.1         40.7         82.1
% of 250 MHz
highest output of a gated step,     3.670 (13    3.863 (14    none gated
GHz (step)                          to 14)       to 15)
bench CPU, s                        162          235          167
=================================== ============ ============ ============

The relock meets its 1 us row at ss and misses the 0.5 us stretch row. Most
of it is the narrow gear's settling to 0.1 %, which follows the filter's
large capacitor through R. The bench's CPU at ss includes the jitter
estimate's runs.

8.1 Jitter estimate
-------------------

The jitter is an estimate, not a simulation of noise (benches/noise.py,
model/noise.py), at 3.75 GHz, ss, narrow gear, integrated from 10 kHz to
125 MHz, with the reference taken as noiseless. The ring's part comes from
its impulse sensitivity function, measured with 40 small charge kicks (20
phases with both signs, three cycles apart, 100 steps a cycle) shared
between two transients from the same start, run side by side, and from
.noise of its devices at bias points of the cycle, read from the first
transient's free-running cycle. The pump, V-to-I and bias, filter
resistor, divider and detector come from .noise of their blocks, each
shaped by its own transfer to the output. The table gives the estimate by
source against the plan's budget (model bench, ss, signoff/naiad_step.toml,
CI run of 8469fcc).

=================================== ============ ============
Source                              Budget, ps   Estimate, ps
=================================== ============ ============
ring, stages and mirrors            3.5          2.79
V-to-I and bias                     2.0          1.20
pump and its amplifiers             1.5          0.44
filter resistor                     1.0          0.76
divider and detector                0.5          0.19
root sum of squares                 5.0          3.17
=================================== ============ ============

The estimate meets the 5 ps row and the 4 ps stretch. The lock point is the
sequencer's band 15 at 0.2207 V, where Kvco/f is 0.42 /V and the narrow
gear's bandwidth is 2.29 MHz. The ring's ISF has a Gamma_rms of 0.62 and a
Gamma_dc of 0.011 on a node charge of 32.1 fC, and the free-running ring
gives -85.2 dBc/Hz at 1 MHz. Before the junction areas the CI run of
10148a8 gave 3.73 ps, 3.30 ps of it from the ring, in band 15 at 0.2225 V.
The first-cut ring, with a node charge of 2.2 fC, gave 14.0 ps at ss
(10.2 ps from the ring, 9.6 ps from the V-to-I and bias), so the ring and
V-to-I carry 14 times its current, and the floor and offset gates, which
copied the bias core's noise into the tuning current, are filtered at
80 kHz (doc/notes, ring and tuning noise against the jitter row). Where a
drain or source resistance generator of the kit's model reads orders of
magnitude above its channel's noise at one frequency point, the estimate
takes it out there, as benches/noise.py does for any such generator, and
counts it. None was taken out in the CI run of 8469fcc
(noise_rejected_generators = 0), against seven in the CI run of 10148a8.

9. Logic
========

The logic's bench (benches/logic.py, sign-off bench logic) runs a
self-checking cocotb bench on Icarus that closes the logic's loops around
the model: the model's Loop takes band, gear, preset and pd from the logic
at every falling ref_clk edge, steps one reference period and returns the
divided edges, which drive div_clk, while the divider's n_req and n_ack
handshake is modelled in the bench. The band tables in tests/cases are those
of the oscillator bench at tt, ss and ff, written by ``benches/vco.py
--table``. The cases are listed below.

- start-up at N = 8 and N = 15 from random divider states, with each
  corner's band table
- a calibration that cannot succeed (cal_fail set, lock never flagged)
- band counts with a band counted more than the drift reserve above the
  target, placed before and after the band it must lose to
- div_clk 5 % fast, 5 % slow and exactly in phase with ref_clk (counts 67,
  61 and 64 of a 64-cycle window)
- requests on consecutive cycles at stepped div_clk phases, the divided
  count checked against the reported N
- a ratio change during the band search
- a step from N = 8 to 15 and back, with lock low through each band change,
  the preset held 256 cycles and the model's filter released within 5 mV of
  vmid
- loss of lock by 1 % and by 0.3 %
- jitter of 30 ps rms with skew from -1.5 to +1.5 ns between the clocks at
  the lock capture
- out-of-range ratios and gear writes
- a ring that slows by 14 % while locked, as band 7 does from -40 to 100 C
- a table counted at N = 11 on the tt table, the ring then 8 % slower and a
  step to 12 that keeps its band but cannot reach its frequency, with and
  without re-selection (relock timeout)
- the keep test on every corner's table, counted at every N, with steps of
  one up and down and a sweep through N = 8 to 15 and back, each kept step's
  lock point read from the table's curve and checked inside 0.15 to 0.55 V
- a gated step from 14 to 15, a request withdrawn while clk_en waits, and a
  re-selection written while it waits
- the reference stopped for 20 us at N = 12 and restored, and one runt
  reference edge at N = 15 at a quarter, a half and three quarters of a
  period
- two one-count slips 10 and 100 windows apart, and a steady slip of one
  count a window
- a second request during the preset's hold after a band change, and a
  re-selection written during it
- random sequences of ratio requests, gear and fast-code writes,
  re-selection and CONTROL writes, resets and steps of the ring's speed, at
  seeds 201 to 205 of 60 events each, with every invariant of the logic
  checked on every falling ref_clk edge (tb/test_naiad_sequence.py names
  24 of them, on the preset, gear and ratio limits, the n_req and n_ack
  handshake, lock, clk_en, lol and the band)

A monitor checks clk_en on every falling ref_clk edge of every case: it
never rises without lock, follows lock within two cycles, is never high with
preset_en, and has been low for at least two cycles when preset_en rises, the
band moves or a gated step goes out.

An Icarus reset test checks every output after reset. In the CI run of
8469fcc the bench ran 36 tests and 970,564 checks with no failure, no
reference cycle with lock flagged during a band change and no unknown
output after reset (logic bench, signoff/naiad_step.toml, behavioural run).
The random sequences took 300 events and 902,411 of those checks, and no
seed is a listed miss. Run on the sequencer from before the held preset,
the same seeds broke the preset's release hold 23 times and the
handshake's steady ratio 12 times (doc/notes, preset released for one
cycle by a second band change; new ratio put out with a toggle unanswered
after reset).

With the reference stopped at N = 12, lock fell, lol rose and clk_en fell
together 38.5 ns (nine divided edges) after the last reference edge, while
the model's vctrl fell to 0 V and the ring to 2.48 GHz. No band moved during
the stop, and after the reference came back the band search relocked in
band 9 within 2,357 cycles (9.4 us). A runt reference edge is held as one
count of slip, and lock, lol and clk_en stay as they were while the model's
ring peaks at 4.04, 4.04 and 3.85 GHz for a runt at a quarter, a half and
three quarters of a period (logic bench, reference_runt cases). The
watchdog cannot see a runt, and the slip count cannot act inside the few
nanoseconds of the peak, so the item stands in signoff/pending.

With the tt table, N = 12 takes band 9 with or without the drift reserve.
As the ring slows, the loop follows it until vctrl reaches vdd, loses lock
once, and the new band table moves it to band 11 at 0.375 V. The model's
pump gives no current past the rails (doc/notes, model control voltage past
the supply). At the KEEP reset value of 24 the step from 12 to 13 at tt is
kept in band 9, counted at 12, and 17 of the 42 steps of one from the band
chosen at start-up on the three tables are kept: 5 at tt, 6 at ss and 6 at
ff (logic bench, keep_window cases). Every kept step locks between 0.181
and 0.534 V, and the bands chosen at start-up for N = 8 to 15 lock between
0.259 and 0.409 V (doc/notes, keep test admitted lock points outside the
pump's range). Beyond ±1.5 ns of skew the div_clk edges sit on the capture
edge, and with jitter lock is not reached (doc/notes, logic bench clock
phase).

The figures of this section are from the logic bench's records in the CI
run of 8469fcc (checks.jsonl of each cocotb group).

10. Wire load
=============

Every figure above is taken with 0.15 fF on every local net. The margins with
every wire load doubled (``signoff sim ... -D wires=x2``, spice/wires_x2.sp)
have been run only for the detector, whose reset delay rises to 47.5 ps at
tt, 65.6 ps at ss and 35.3 ps at ff (pfd bench with doubled wires, schematic,
before the junction areas).
The other blocks are not yet run with doubled wires, and the item stands in
signoff/pending.

11. Open items
==============

Every row of the specification that is not met, every part not built yet and
every planted fault still to come is listed in signoff/pending with its
reason, and CI prints that list. The main open items are:

- the pump's random mismatch, 53 to 75 % against 5 % (Section 6.7), after
  three recorded attempts,
- the logic's flow, its slack and route rows, its power, the watchdog
  alarm's asynchronous reset in its constraints and the planted fault of
  its constraints (div_clk left unconstrained),
- the pump's switch timing, worth -9.78 ps of static phase error at tt
  before the junction areas (Section 7.2, design review R48 and R57), and
  make offset at every corner and with doubled wires,
- the passives crossing at ff, where the loop bench settled at 11.10 ps
  before the junction areas (design review R59), and the other crossing
  runs,
- whole transistor runs on the present design, which before the junction
  areas settled more slowly than the settling run at ss and ff (Section
  7.1, design review R58),
- the margins with every wire load doubled, run only for the detector
  (Section 10),
- the drift bench and each band's drift over temperature and supply
  against the logic's reserve, measured for band 7 only (Section 6.6),
- vctrl carried to vdd when the ring slows by 14 % in a held band, before
  the loss of lock starts a new band table (Section 9),
- a runt reference edge, held as one count of slip while the model's ring
  peaks at 3.85 to 4.04 GHz with clk_en high (Section 9), and the preset's
  hold, which left C1 3.53 mV from vmid at ss before the junction areas
  (Section 6.8, design review R52),
- the ring's largest slowdown that the bank still covers, the pump's idle
  gear change, the jitter estimate's assumed divider and detector nodes
  (design review R50), the lock-transient plot's lower panel (design review
  R53) and the datasheet's other plots,
- the vco bench, which loads the ring without the output gate,
- the clkgate bench's CPU against the plan's share, the CPU of a fixed
  reference deck that no CI run prints (design review R51), and a two-core
  CI run, which was not made (Section 5.1),
- figures of the plan missed with the rows met: the band span (16.9 % at
  ss against 22 %, Section 6.6), the relock (0.818 us at ss against the
  plan's 630 ns) and the detector's reset delay (57.6 ps at ss against 30
  to 50 ps), from the model bench (Section 8),
- the cause of the time-step stops on the reference's driver nodes, at ff,
  in the whole run at tt at 5 ps and in the settling tail at tt at 20 ps
  (Section 7), and the step limit at which the ring's frequency converges,
- the release run, which waits for every item above.

The plan's Kvco/f, narrow-gear bandwidth and fast-gear bandwidth, missed at
ss before the junction areas, are met in the CI run of 8469fcc: 0.398 /V at
the lock points, 2.14 MHz and 7.99 to 10.03 MHz at ss, inside the plan's
0.35 /V, 2.0 MHz and 7.6 to 16.3 MHz, and 16.10 MHz at ff (Section 8). The
loop, divider, vco, pump_mc and spur benches kept within their CPU shares at
every corner in that run, and only the clkgate bench was over its own
(Section 5.1). These items have left signoff/pending.
