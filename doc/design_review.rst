..
   ----------------------------------------------------------------------------
   design_review.rst : review findings of the plan and their cover
   ----------------------------------------------------------------------------

==========================
naiad-step design review
==========================

1. Review
=========

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it: headroom, range, stability and
start-up at the worst corner, the logic's sequences, and the CPU time of the
longest run. Findings R1 to R11 came from the first reading, before any
circuit existed. Findings R12 to R17 came from a second reading, once the
first transistor loop was being built. Findings R18 to R24 came from a review
of the first transistor loop once it had landed, by reading every netlist,
the loop and oscillator benches and the design notes, and by rerunning the
sign-off whole. Findings R25 to R29 came from a reading of the plan as
changed by them. Findings R30 to R34 came from a review of the second landing
(model, logic and corner benches), by rerunning the sign-off whole on a clean
clone and reading the changed cells, the logic and the pending list, and
R35 to R40 from a second reading of the plan as changed by them. Findings
R41 to R44 came from a review of the landing of the CI budget, by rerunning
.ci/run on a clean clone and probing the logic with stopped references,
runt edges and random request sequences. Findings R45 to R53 came from a
review that traced every met row back to its decks and records, and R54 to
R57 from a reading of the plan as changed by them, with short oscillator
runs with junction areas. R58 and R59 came from whole transistor runs at ss
and ff and a loop bench run at the passives crossing, made at that review.
Each finding names its failing case,
its severity, the fix, and the test or run that covers it. A cover marked
pending is listed in signoff/pending with its reason and is printed by CI.

2. Findings
===========

The table below lists every finding. Severity is high where a binding row or
an invariant of the specification fails, medium where a sequence or a margin
fails at a corner, and low where only a budget moves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Kvco/f of 0.60 /V put the fast gear at 26 to 27 MHz with 39 deg at
       the slow corner, and the 250 MHz sampling lag was left out.
     - high
     - Local Kvco/f held between 0.35 and 0.75 /V, fast gear at code 4
       (80 uA), filter of 7 kohm, 22 pF and 0.37 pF.
     - model bench prints kvco_lock_min and kvco_lock_max, the local
       Kvco/f at every lock point, and its rows fast_gear_bandwidth and
       fast_gear_phase_margin at every corner.
   * - R2
     - With cscale at 0.8 the narrow-gear zero sat under the crossover,
       leaving 40 to 47 deg.
     - medium
     - The filter of R1 puts the zero at 1.03 MHz.
     - Project row narrow_gear_phase_margin (model bench, every corner).
   * - R3
     - A resistor-referred ring current and ideal bank capacitors moved the
       bands by up to 1.56x, so the lowest band missed 2.0 GHz at ff.
     - high
     - Ring current referred to devices, bands of at least 22 % span.
     - vco bench rows range_low, range_high and band_overlap at every
       corner. The crossing runs are pending.
   * - R4
     - div_clk sampled by ref_clk flops saw only the beat of the two clocks,
       so the band search and the lock detector were blind.
     - high
     - Counter clocked by div_clk, read in Gray code on ref_clk.
     - Logic bench cases with div_clk 5 % fast, 5 % slow and in phase.
   * - R5
     - A 500 ns loop run ended before the narrow gear had settled, and a
       4 mV preset error added up to 60 ps of swing.
     - high
     - Fast-gear start, narrow gear after 64 cycles, 700 ns run, preset
       control voltage to within 1 mV.
     - loop bench (lock_typical, static_phase_error, decay_tau_ns), with
       the preset found on the loop deck to within 0.5 mV.
   * - R6
     - A top-down binary search could leave the target a step and a count
       from the band centre, and cal_fail had no basis.
     - high
     - Every band counted into a table, nearest count wins, cal_fail beyond
       half a span.
     - Logic bench cases at N = 8 and 15 with each corner's band table,
       and the failing-calibration case.
   * - R7
     - With a 16 % span only 59 % of band placements held both 2.0 and
       2.25 GHz.
     - medium
     - 22 % span, band table decides between keeping and changing the band.
     - Logic bench case stepping N from 8 to 15 and back around the
       model, counting band changes with lock low through each.
   * - R8
     - The preset fought a live pump and a powered-down vmid, and the filter
       had no supply for a transmission gate.
     - medium
     - preset_en holds the detector in reset, the filter has vdd, vmid is
       buffered and powered after reset.
     - lpf bench, and the preset bench of bias, filter and pump from each
       rail at every corner (make preset, no row).
   * - R9
     - Two requests on consecutive edges could both be missed by the
       divider's synchroniser.
     - medium
     - A new N is taken only when stable for two cycles and after n_ack.
     - div bench shows the n_req to n_ack handshake. Logic case with
       requests on consecutive cycles at stepped div_clk phases.
   * - R10
     - A relock carried vctrl to 0.65 V, where a folding V-to-I would
       reverse the loop's sign.
     - medium
     - V-to-I monotonic from 0 V to vdd.
     - model bench prints kvco_min_full, the least local Kvco/f from 0 V to
       vdd over the relock band's whole curve, which the relock uses.
   * - R11
     - Request to load took 16 to 24 ns and a 100-cycle hold put the 0.5 us
       stretch out of reach.
     - low
     - 64-cycle hold, relock budget of 630 ns.
     - Model bench rows relock and relock_stretch at ss.
   * - R12
     - The divider has no reset and start-up never toggles n_req, so with
       n_ratio at 15 and a held ratio of 10 a 2.5 GHz band counts right and
       lock is flagged at 2.5 GHz.
     - high
     - During preset, once div_clk runs, the sequencer requests the current
       ratio and waits for n_ack before the first band count.
     - Logic bench start-up cases from random divider states.
   * - R13
     - Fast code 7 (140 uA) gives about 29 MHz at Kvco/f of 0.75 /V, over the
       25 MHz limit, and narrow code 0 opens the loop.
     - high
     - The logic clamps the fast code to 4 and the narrow code to 1 to 4.
       The model's rows are evaluated over every permitted code.
     - Logic case with out-of-range writes, and the model bench's rows
       over every permitted code.
   * - R14
     - In lock the Gray count changes one clock-to-output delay after
       div_clk, just where ref_clk captures it, so windows read 255 to 257
       and lock comes late and erratically.
     - medium
     - The Gray count is captured on the falling ref_clk edge.
     - Logic case with jitter and swept skew between the clocks.
   * - R15
     - A band chosen at -40 C can leave too little span for the drift to
       100 C, carrying vctrl past the pump's matched range.
     - medium
     - A drift reserve in the band choice, and a new band table on loss of
       lock, because band 7 drifts 14 % (ring bench, tt, 0.7 V), more than
       a reserve inside the span can hold.
     - Logic bench case in which the ring slows by 14 % while locked. The
       drift of every band over temperature and supply is still to be
       measured (signoff/pending).
   * - R16
     - Loss of lock sets lol but leaves lock asserted, and a steady slip of
       one count a window never reaches the threshold of two.
     - medium
     - Lock is cleared on every loss of lock, and the count difference is
       accumulated across windows.
     - Logic cases at 1 % and 0.3 % off frequency.
   * - R17
     - A ratio change during the 5 us band search counts half the bands at
       the old ratio, and a band that cannot reach the target is chosen.
     - medium
     - The ratio is held through a search and the latest valid request is
       applied once the table is complete.
     - Logic case changing N during the search.
   * - R18
     - The kit's extracted cells in the divider's retimer and in every
       driver stalled the time step of the closed loop at a falling div_clk
       edge (tt, 281.7 ns), and their inner nets carried no wire load.
     - high
     - The retimer is built from the project's own flip-flop and gates
       (naiad_dff, naiad_xor2, naiad_mux2), and benches drive through the
       project's own inverter (naiad_inv). A stall is traced to its node.
     - div bench at every corner at chgtol 1e-16, loading every ratio from
       8 to 15; the loop bench's pilot and transistor runs at every corner
       at the default chgtol, with a 3 ps step limit at ff. The whole 700 ns
       run stopped at 264 ns at tt with a 5 ps limit and runs through at
       3 ps (make loop-full CORNER=tt); the stall's cause in the detector's
       reference nodes is still open.
   * - R19
     - The oscillator and loop benches timed the ring while naiad_bias was
       still waking up, so the ss band table read 12 % low and the presets
       sat far from the settled lock point.
     - high
     - Every oscillator and loop run starts from the bias and pump
       operating point at its corner, settled in a short run of those blocks
       alone and held while ngspice finds the operating point.
     - vco bench prints bias_share_min_pct and freq_drift_max_pct at every
       corner.
   * - R20
     - The loop decks held n_req low, so N was whatever the retimer's flops
       powered up with.
     - medium
     - The loop decks toggle n_req, place the first reference edge after
       n_ack, and fail unless every divided period after n_ack holds 15 ring
       periods.
     - loop bench pilot, and the row loop_transistor_count.
   * - R21
     - The whole transistor loop takes 61 to 80 minutes of CPU a corner,
       past what a CI run may take.
     - high
     - CI runs the settling run (detector, pump, filter and bias on
       transistors, a fitted phase integrator for the oscillator and
       divider) and ten cycles of the whole transistor PLL started in lock,
       the reference 20 ps early and 20 ps late. The 700 ns transistor run
       is the make target loop-full.
     - Rows lock_typical, lock_corners, static_phase_error,
       loop_transistor_count, loop_transistor_sign and power, met at every
       corner in CI; make loop-full CORNER=tt, 164 locked cycles at 700 ns
       on the scaled ring (datasheet, Section 7.1).
   * - R22
     - About 60 uA a ring stage gives about 4 ps rms from the ring alone at
       the slow corner, against 5 ps for every source.
     - medium
     - The ISF and noise estimate at ss comes first in the model's work, and
       the ring's current is set from it within the power row: the ring and
       V-to-I carry 14 times their first current, and the floor and offset
       gates are filtered (doc/notes, ring and tuning noise).
     - Model bench jitter row with its table by source: 3.72 ps at ss in CI,
       against 14.0 ps on the first-cut ring, at 4.27 mW for the whole PLL
       at tt. The planted fault vi_floor_bypass, which leaves the floor gate
       unfiltered, is caught by the same row (6.57 ps).
   * - R23
     - pd clamped only the bias outputs, so the V-to-I still sank current and
       the ring, divider and buffer ran through reset.
     - low
     - naiad_vi takes pd and cuts the tuning current.
     - ring bench power-down case (pd_edges, pd_supply_ua).
   * - R24
     - naiad_pll left ref_clk, div_clk, clk_out and the codes without wire
       load, div_clk drove no logic load, ibias_amp went nowhere, and the
       pump bench took an ideal 20 uA.
     - low
     - {cwire} on every net of naiad_pll, a naiad_inv on div_clk for the
       logic's clock pins, ibias_amp dropped, and the pump bench fed by
       naiad_bias.
     - pump bench at every corner.
   * - R25
     - A 150 ns settling transient before each transistor run would take
       about 130 CPU-minutes over three corners.
     - high
     - Every run starts from the operating point written into its initial
       conditions, the early and late runs are separate jobs, and each bench
       prints its run time.
     - The loop bench prints the run time and time points of every run.
   * - R26
     - A single ten-cycle run cannot show the loop's sign, because a 1 mV
       preset error drifts the edge faster than the narrow gear corrects it.
     - high
     - The sign row compares the early and late runs, identical up to the
       first reference edge, so preset error, static error and leakage
       cancel.
     - loop_transistor_sign.
   * - R27
     - A run that stops early, or aborts with stale measurements, could read
       zero count errors.
     - high
     - The count row counts the ten cycles expected, a short run or an
       abort in its log fails the bench, and power comes only from a run
       with ten good periods.
     - loop_transistor_count, and the short tests of a truncated record and
       of a stale or failed measurement (tests/test_loop.py).
   * - R28
     - The settling run's detector saw the stand-in's smooth edge, and the
       model compared against a run that shares its oscillator curve.
     - medium
     - The stand-in's edge is fitted to the divider's own edge into the
       div_clk load in the pilot, and model_error_pct is the worse of the
       settling-run comparison and the early-minus-late gap.
     - static_phase_error and model_agreement at every corner.
   * - R29
     - Nothing held the divider to the ring's highest frequency, reached in
       a relock or a band search.
     - medium
     - The divider bench drives the divider from the top band at vctrl =
       vdd at every corner and counts wrong periods at N = 8 and 15.
     - Project row divider_top_band (divider bench, every corner).
   * - R30
     - A band table counted cold and a ring 8 % slower after heating: a
       step from 12 to 13 keeps its band, the ring tops out below the
       target, lock never qualifies and nothing is flagged.
     - high
     - Eight 256-cycle windows of tracking without lock raise a loss of
       lock. lol is set, and a new band table starts when re-selection is
       enabled.
     - Logic bench case relock_timeout, with and without re-selection (the
       step is 11 to 12, because the keep test of R32 no longer keeps 12 to
       13 in that band).
   * - R31
     - A band search after a loss of lock steps every band with vctrl at
       vmid, and the ungated output clocks the tile at up to 6.2 GHz (band
       15 at ff).
     - high
     - naiad_clkgate between the ring and the output buffer, driven by the
       logic's clk_en, which falls before any band search, band change or
       preset and rises with lock.
     - Project row clkgate_runt_pulses (clkgate bench, every corner), and
       the logic bench's clk_en checks on every falling edge of every case.
   * - R32
     - The keep test ignored one count of the table's quantisation and kept
       steps whose lock point lay at 0.05 to 0.59 V, outside the range over
       which the pump is matched.
     - medium
     - One count is charged, and KEEP is set in 1/256 of the target to 22,
       the largest value at which every kept step of every corner's table
       locks inside 0.15 to 0.55 V.
     - Logic bench case keep_window on the tt, ss and ff tables, and the
       model's mirror of the rule (tests/test_bands.py).
   * - R33
     - Power-down left the ring running on its floor filter's charge, and
       the ring bench's power-down run started with pd already high.
     - low
     - naiad_ring takes pd, which clamps its bias and clears the floor
       filter's wake timer.
     - Project row ring_power_down_edges (every corner).
   * - R34
     - The pump's mismatch run gives 63 / 53 / 75 % against 5 %.
     - high
     - The matching budget of the plan, stacks that always conduct, and a
       servo amplifier of a quarter of the offset.
     - pump_mismatch_run, pending after three recorded attempts.
   * - R35
     - The first matching budget gave each unit device about half the area
       that a sigma of 1.5 % needs.
     - high
     - 3,300 one-fin equivalents for the unit source, 4,000 for the unit
       sink, a replica of four units.
     - pump_mismatch_run, pending with R34.
   * - R36
     - An enable launched from ref_clk reaches the gate at the same ring
       phase on every change, inside the gate's setup window at some N.
     - high
     - naiad_clkgate takes clk_en through two flops on the ring's falling
       edge before the latch that is open while the ring's output is low.
     - clkgate bench, the enable's edge stepped across one ring period in
       20 steps, turning on and off, in the lowest and the top band.
   * - R37
     - A step up drives the output past 3.75 GHz with the gate open: the
       fast gear's pulses through R lift vctrl for a few nanoseconds, and a
       step from 14 to 15 peaks at 3.86 to 4.01 GHz.
     - high
     - A step up into N of GATE (reset 14) or more is taken behind the
       output gate, as a band change is. The ripple is not cut, so the
       loop's margins are unchanged.
     - Project row step_peak (model bench, every corner), with the gated
       steps' peaks printed beside it.
   * - R38
     - With one count charged the keep window still admits lock points
       that a 4 % temperature drift carries past 0.55 V.
     - medium
     - Drift budget of 2 % and a window of 0.15 + t to 0.55 - t.
     - Later work: the drift bench and its model cases, pending
       (drift-bench, case-drift-vctrl-range).
   * - R39
     - The CPU budget could not close with the stacked pump, and a
       staircase would not save the oscillator's time.
     - medium
     - Shares in the plan from measured times, fewer oscillator points, and
       DC sweeps from the previous point.
     - Each bench prints cpu_s, and the CI run's time and CPU stand in the
       datasheet (Section 5.1).
   * - R40
     - The whole 700 ns transistor run read the static phase error about
       5 ps larger than the settling run, the gap opening in the narrow
       gear.
     - medium
     - Every run of the whole PLL leaves the floor and offset gate filters
       to its own operating point, where they had started 0.24 to 0.28 mV
       off. Their drift was worth about 0.1 MHz a microsecond, a tenth of
       the gap. The gap itself had moved with the settling run's step
       setting while the whole run stayed near 5.7 ps, so it was the
       settling run's step error, since removed.
     - make loop-full CORNER=tt compared cycle by cycle with the CI run's
       settling run at tt: over cycles 138 to 169 they read -5.25 and
       -6.53 ps, 1.28 ps apart (datasheet Section 7.1, doc/notes, whole
       run's static phase error against the settling run's). Whole runs at
       ss and ff are pending.
   * - R41
     - With ref_clk stopped for 20 us at N = 12, lock stayed high, lol low
       and clk_en open, because all three are flopped on ref_clk, while
       vctrl fell to 0 V and the ring slowed 14 to 15 %.
     - high
     - A watchdog on div_clk: a Johnson count on ref_clk, two div_clk
       flip-flops and a quiet count of six cycles, whose alarm clears lock,
       forces lol and lowers clk_en through an asynchronous reset and holds
       off the band search until the reference is back. A lone toggle flop
       looked still at a divided clock of 125 MHz (doc/notes, reference
       watchdog tripped by a running reference).
     - Logic bench, reference_stop: lock, lol and clk_en move 38 ns after
       the last reference edge, nine divided edges, and the loop relocks
       after the reference returns. The runt edge cases record lock, lol,
       clk_en and the model's peak of 3.84 to 4.01 GHz, which the watchdog
       cannot see, pending (logic-runt-edge).
   * - R42
     - While locked the slip count never forgot one count, so two isolated
       one-count events any time apart raised lol and a 5 us band table.
     - medium
     - The count leaks one toward zero after 64 windows in a row without a
       difference, and any difference restarts that run, so a slip of one
       count in 64 windows or faster still trips.
     - Logic bench, slip_leak: two events 100 windows apart keep lock,
       two 10 windows apart and a steady slip of one a window raise lol.
   * - R43
     - A second request or a re-selection during the preset's hold after a
       band change released the preset for one cycle in the fast gear
       before the next choice or search, with the filter free (vctrl to
       0.55 V and the ring to 4.09 GHz in the model).
     - high
     - The settle state tests re-selection and a pending change that the
       new band does not keep, and goes straight to the search or choice
       with the preset held. The ratio bits now also keep their reset
       value through the bias wait, which the random runs found changing
       under an unanswered toggle. PRESET_HOLD is clamped at its reset
       value, the shortest hold that brings C1 within 1 mV of vmid at tt
       and ff, and 3.53 mV short at ss, pending (logic-preset-hold-ss).
     - Logic bench, second_request_in_settle and reselect_in_band_change,
       and random sequences at five seeds of 60 events with the logic's
       invariants checked every cycle (23 and 12 breaks on the old
       sequencer, none now, no listed miss). The register test writes a
       short PRESET_HOLD and reads back 255.
   * - R44
     - The settling run stopped at 700 ns whether or not it had settled,
       and its tail still fell by about 1 ps per 50 ns at tt and 1.5 to
       2 ps at ss, so the row read 6.77 and 3.46 ps against a settled
       offset of about -7.5 and -7.2 ps whose source was not known.
     - medium
     - The settling run stops by corner (900 ns at tt, 1,200 ns at ss,
       700 ns at ff), each where the change between its last two 32-cycle
       means is at most half the 0.5 ps limit, and the whole run stops
       where tt's does. The offset was taken apart by short runs at tt:
       -9.8 ps of it comes from the pump's dummy switches turning on before
       its output switches turn off, against +2.8 ps of the pump's own
       switching charge and -0.7 ps from the detector and the drivers
       (doc/notes, static phase error of the loop by source). The pump was
       not changed.
     - Project row static_phase_drift (loop bench, every corner), and the
       table of the static phase error by source at tt from make offset
       (datasheet Section 7.2).
   * - R45
     - The loop and spur benches took the band nearest the target at vmid,
       while the sequencer charges its drift reserve, so at ss they locked
       N = 15 in band 14 at 0.4265 V where the sequencer takes band 15 at
       0.2226 V. Every ss figure of the loop and the spur described a lock
       point that the PLL never uses.
     - high
     - Every bench that locks the loop (loop, spur and the jitter
       estimate) counts the bands at vmid with the model bench's own
       routine and takes the band by the sequencer's rule, drift reserve
       included, failing when it differs from the model bench's band.
     - loop and spur benches print preset_band and sequencer_band at every
       corner.
   * - R46
     - No device carried junction areas, so no node carried junction
       capacitance. With them band 15 at ss and 0.55 V fell from 4.333 to
       3.958 GHz, and the range's top margin at ss from 15.5 to 5.5 %.
     - high
     - Every device takes source and drain junction areas and perimeters
       scaled by its fin count from one geometry (27 nm fin pitch, 34 nm
       of diffusion a fin, the outer edge alone in the perimeter), under
       the model's default junction parameters. Every corner is rerun.
     - The whole configuration at tt, ss and ff, geometry in datasheet
       Section 4.1.
   * - R47
     - The settling run's stop was fixed by process, so a slower lock
       point (band 15 at ss) or a corner between the three would be read
       before it had settled.
     - medium
     - The stop follows from the model's own settling run at the corner,
       capped by the bench's time share.
     - Project row static_phase_drift, with the stop and the model's
       settling time printed beside it (loop bench, every corner).
   * - R48
     - The static phase error rests on about a picosecond of timing in the
       pump: its dummy switches turn on 1.2 to 1.4 ps before its output
       switches turn off, worth -9.78 ps at tt at 4.3 ps for each ps of
       lead, so a skew of 0.6 ps moves the row by 2.5 ps.
     - medium
     - Only enabled branches toggle, and the dummies' coupled charge is
       cancelled by construction rather than by timing.
     - Pending (pump-switch-timing): make offset at every corner and with
       doubled wire loads, and the loop's settled static phase error.
   * - R49
     - The settling run parked the V-to-I on a source, so vctrl carried
       neither its gate load nor its leakage, and its divided edge was
       fitted on a stand-in load that rises faster than the pilot's real
       detector load.
     - low
     - naiad_vi with its pd on vctrl in the settling run, and the divided
       edge fitted on the detector's own load.
     - The settling run's static phase error beside the spur bench's
       balance at every corner (datasheet Section 7.2).
   * - R50
     - The jitter estimate's divider and detector term uses 28 assumed
       nodes of 1 fF, not the netlist.
     - low
     - Take the node capacitances from the netlist, or say in the row's
       text that the term is assumed.
     - Pending (jitter-divider-nodes).
   * - R51
     - The same decks took 102 CPU-minutes on one machine and 259 on
       another, so the pending CPU rows moved by 2.6 times with no change
       to the work.
     - low
     - Every CI run prints the CPU time of one fixed reference deck, and
       the shares are judged as multiples of it.
     - Pending (plan-cpu-reference).
   * - R52
     - At ss the preset leaves C1 3.53 mV from vmid after its 256-cycle
       hold.
     - low
     - A stronger preset path or a wider hold.
     - Pending (logic-preset-hold-ss): the preset bench at tt, ss and ff.
   * - R53
     - The lock-transient plot shows the late transistor run uncorrected,
       because both runs share a drift from the start's frequency error.
     - low
     - The plot's lower panel shows the early-minus-late gap against the
       model's.
     - Pending (plot-sign-gap).
   * - R54
     - With junction areas no ring current holds both ends of the range:
       the frequency follows the current as about I^0.61 at ss and I^0.74
       at ff, so 4.31 GHz at the top at ss and 2.0 GHz at the bottom at ff
       cannot both be met by the current alone.
     - high
     - The bank's span widens, with the ring's current as a trim.
     - vco bench at every corner, range rows, and the top band at ss
       against 4.31 GHz (datasheet Section 6.5).
   * - R55
     - A band counted above the target by more than the drift reserve won
       and locked under the pump's matched range (band 15 at ss counting
       67 against 64, near 0.18 V).
     - medium
     - Such a band is charged the reserve as a band counted below is, in
       the RTL and in the model alike.
     - Logic bench, every N's lock point in the sequencer's band inside
       0.15 to 0.55 V on each corner's table, and unit tests of the rule
       in both orders.
   * - R56
     - A stop set from the model by its first quiet window fires at the
       turn of an undershoot, and at ss (about 1.9 us) passes the loop
       bench's 30 minutes on the slowest machine recorded.
     - high
     - The model's condition must hold to the end of its run, at a quarter
       of the row (0.125 ps), and the stop is capped where the bench would
       pass its limit on the slowest machine recorded. A capped stop is
       printed as such.
     - loop bench prints settling_stop_ns, the model's settling time and
       whether the stop was capped, with its wall time, at every corner.
   * - R57
     - Matched driver delays alone cannot null the pump's timing term: a
       null needs the up dummy's lead about 1.6 ps above the down dummy's,
       held within 0.23 ps, which corners and doubled wires move by 0.4 to
       0.6 ps.
     - medium
     - The slope is measured with only enabled branches toggling, and the
       dummies' coupled charge is cancelled by construction if it stays
       above about 1 ps for each ps.
     - Pending (pump-switch-timing).
   * - R58
     - The whole transistor loop settles more slowly than the settling run:
       at ss it ends at -5.80 ps with a drift of 0.47 ps at 1,200 ns against
       -7.22 ps, and at ff at -3.74 ps still drifting 1.1 ps at 700 ns
       against -7.34 ps.
     - medium
     - Find the slow term of the transistor tuning path and give it to the
       stand-in or start its node settled, and run the whole run until its
       own drift is met.
     - Pending (loop-static-gap-corners): make loop-full at tt, ss and ff.
   * - R59
     - At ff with rscale and cscale at 1.2 (0.735 V, -40 C) the loop bench
       settled at 11.10 ps against the specification's 10 ps.
     - high
     - The pump's timing repair of R48 and R57, with the passives crossing
       as a run that must meet the row.
     - Pending (crossing-passives-static-phase): the loop bench at that
       crossing as a make target, then a row of CI once met.
