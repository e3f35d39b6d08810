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
first transistor loop was being built. Each finding names its failing case,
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
     - vco bench prints kvco_min and kvco_max. The model rows
       fast_gear_bandwidth and fast_gear_phase_margin are pending.
   * - R2
     - With cscale at 0.8 the narrow-gear zero sat under the crossover,
       leaving 40 to 47 deg.
     - medium
     - The filter of R1 puts the zero at 1.03 MHz.
     - Narrow-gear margin row of the model, pending with the model.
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
     - Logic bench cases, pending with the logic.
   * - R5
     - A 500 ns loop run ended before the narrow gear had settled, and a
       4 mV preset error added up to 60 ps of swing.
     - high
     - Fast-gear start, narrow gear after 64 cycles, 700 ns run, preset
       control voltage to within 1 mV.
     - loop bench (lock_typical, static_phase_error, decay_tau_ns). The
       preset is found on the loop deck to within 0.5 mV, but the tt run
       does not yet reach 700 ns, so these rows are pending.
   * - R6
     - A top-down binary search could leave the target a step and a count
       from the band centre, and cal_fail had no basis.
     - high
     - Every band counted into a table, nearest count wins, cal_fail beyond
       half a span.
     - Logic bench cases, pending with the logic.
   * - R7
     - With a 16 % span only 59 % of band placements held both 2.0 and
       2.25 GHz.
     - medium
     - 22 % span, band table decides between keeping and changing the band.
     - Model run over N from 8 to 15, pending with the model.
   * - R8
     - The preset fought a live pump and a powered-down vmid, and the filter
       had no supply for a transmission gate.
     - medium
     - preset_en holds the detector in reset, the filter has vdd, vmid is
       buffered and powered after reset.
     - lpf bench prints the preset settling from each rail. The preset bench
       of bias, filter and pump at every corner is pending.
   * - R9
     - Two requests on consecutive edges could both be missed by the
       divider's synchroniser.
     - medium
     - A new N is taken only when stable for two cycles and after n_ack.
     - div bench shows the n_req to n_ack handshake. Logic cases pending.
   * - R10
     - A relock carried vctrl to 0.65 V, where a folding V-to-I would
       reverse the loop's sign.
     - medium
     - V-to-I monotonic from 0 V to vdd.
     - vco bench prints kvco_min_full, the least local Kvco/f from 0 V to
       vdd.
   * - R11
     - Request to load took 16 to 24 ns and a 100-cycle hold put the 0.5 us
       stretch out of reach.
     - low
     - 64-cycle hold, relock budget of 630 ns.
     - Model relock rows, pending with the model.
   * - R12
     - The divider has no reset and start-up never toggles n_req, so with
       n_ratio at 15 and a held ratio of 10 a 2.5 GHz band counts right and
       lock is flagged at 2.5 GHz.
     - high
     - During preset, once div_clk runs, the sequencer requests the current
       ratio and waits for n_ack before the first band count.
     - Logic bench case from random divider states, pending with the logic.
   * - R13
     - Fast code 7 (140 uA) gives about 29 MHz at Kvco/f of 0.75 /V, over the
       25 MHz limit, and narrow code 0 opens the loop.
     - high
     - The logic clamps the fast code to 4 and the narrow code to 1 to 4.
       The model's rows are evaluated over every permitted code.
     - Logic case with out-of-range writes and model rows over codes,
       pending.
   * - R14
     - In lock the Gray count changes one clock-to-output delay after
       div_clk, just where ref_clk captures it, so windows read 255 to 257
       and lock comes late and erratically.
     - medium
     - The Gray count is captured on the falling ref_clk edge.
     - Logic case with jitter and swept skew between the clocks, pending.
   * - R15
     - A band chosen at -40 C can leave too little span for the drift to
       100 C, carrying vctrl past the pump's matched range.
     - medium
     - The drift over temperature and supply is measured and reserved
       inside each band's usable span.
     - The ring bench at the tt process, 0.7 V, shows it: band 7 at 0.35 V
       runs at 2.944 GHz at -40 C and 2.578 GHz at 100 C, a 14 % drift. The
       reserve, and a case that selects the band at one extreme and holds
       lock at the other, are pending.
   * - R16
     - Loss of lock sets lol but leaves lock asserted, and a steady slip of
       one count a window never reaches the threshold of two.
     - medium
     - Lock is cleared on every loss of lock, and the count difference is
       accumulated across windows.
     - Logic cases at 1 % and 0.3 % low output, pending.
   * - R17
     - A ratio change during the 5 us band search counts half the bands at
       the old ratio, and a band that cannot reach the target is chosen.
     - medium
     - The ratio is held through a search and the latest valid request is
       applied once the table is complete.
     - Logic case changing N during the search, pending.
