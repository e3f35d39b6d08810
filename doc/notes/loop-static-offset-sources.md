# Static phase error of the loop by source

The settling run of the loop bench settles to a static phase error of about -7.5 ps at tt, where the phase-domain model has almost none (design review, R44). The offset lies in the pump. Alone, with its switch gates timed as the detector drives them at the lock, the pump delivers a net up charge of 152 aC a cycle when its output switches conduct for equal times, which the loop cancels with a down switch pulse about 7 ps longer than the up switch pulse (6.85 ps in the chain at its balance). That charge follows the timing of the dummy switches against the output switches at the end of each pulse. The pump's term moves by 4.3 ps for each ps of either dummy's timing, and the detector's and the switch drivers' paths add only -0.7 ps.

## 1. Measurement

`make offset` runs the settling run's detector, pump, filter and bias between driven clocks at tt, narrow gear code 1, from their operating point at vctrl = 0.3718 V (the settling run's control voltage at 700 ns in the CI run of the datasheet's Section 5). Every run takes 6 reference cycles at the settling run's step setting (10 ps, chgtol 1e-16, trtol 1), and the net charge a cycle is read from the filter's charge, sampled once a cycle over the last four cycles. Two balance searches move the divided edge until the net charge is zero, one with the divided clock from the settling run's stand-in (its fitted edge at the reference's rate) and one with it driven through two naiad_inv as in the spur bench. The edges of the detector's and the pump's inner nodes in the last run of each search give the path terms.

The pump is then run alone, its four inputs (up, upb, dn, dnb) pulsed through naiad_inv. In the aligned run the four inputs are pulsed together for the detector's reset width at the lock (41.4 ps). In the skew run the output switches' gates (upb_gate, dn_gate) take the timing that they have in the chain at its balance, and each dummy switch's input is pulsed with its output switch's input. In the lock run all four gates take the chain's timing, within 0.021 ps after one correction of the sources. Two more runs move each dummy gate's turn-on by 0.5 ps from the lock run. An idle run with no pulse gives the leakage.

A term is given in ps of t_div - t_ref at the detector's inputs (ref_clk and div_clk), which is the loop bench's phase error, so a negative term makes the divided clock settle early. A net charge Q a cycle is turned into -Q / Icp with Icp = 20.624 uA, the mean of the narrow gear's up and down DC currents at 0.3718 V (20.628 and 20.619 uA). The chain's own slope gives 19.9 uA, so a term read in charge carries about 3 % of uncertainty from that choice. A pump term is the gate width excess (up switch over down switch, at vdd/2) at which the pump alone delivers no net charge.

## 2. Static phase error by source at tt

The table below gives the terms (make offset at 7b68e0c, schematic, tt, signoff/naiad_step.toml, 217 CPU-seconds). Each run named is a folder under build/offset/spec/offset/tt.

| Source | Term, ps | Run and figures |
|---|---|---|
| Reference and divided edges into the detector's input inverters | +0.02 | loop_search0, ref_clk to ref_inv 3.58 ps, div_clk to fb_inv 3.56 ps |
| Detector set paths | +1.29 | loop_search0, ref_inv to upb 24.90 ps, fb_inv to dn 23.61 ps |
| Detector release | -1.16 | loop_search0, reset_n to upb 21.61 ps, to dn 20.45 ps |
| Output switch drivers | -0.82 | loop_search0, upb to upb_gate 10.55 ps on and 11.81 ps off, dn to dn_gate 12.52 ps on and 12.96 ps off |
| Pump DC mismatch over the pulse | -0.02 | pump_dc, 20.628 and 20.619 uA at 0.3718 V |
| Pump and filter leakage | +0.10 | idle |
| Pump switching charge, inputs aligned | +2.80 | pump_aligned |
| Pump, down pulse leading by the static error | -0.47 | pump_skew against pump_aligned |
| Dummy switch timing at the lock | -9.78 | pump_lock1 against pump_skew |
| Sum of the terms | -8.05 | |
| Balance of the chain with the stand-in's divided clock | -7.49 | loop_probe0, loop_probe1, loop_search0 |
| Not explained | +0.56 | |

The pump's own term with up and down held together for the reset width, with no phase error, is the sum of the three aligned rows, +2.88 ps. The pump alone then delivers 0.48 ps of net down charge while its up switch's gate pulse is 2.40 ps longer than its down switch's.

The 0.56 ps left over is the pump in the chain against the pump alone at the same gate edges. The pump's charge moves by 4.3 ps for each ps of a dummy gate's timing (Section 4), so it follows edge shapes that the vdd/2 crossings do not describe. The pump alone driven by hand from ideal sources that replay the chain's recorded up, upb, dn and dnb came within 0.12 ps of the chain, so nothing outside the pump's inputs is missing. The lock run's first attempt (pump_lock0), 0.095 ps off the chain's gates, would have left 1.49 ps. The step setting is worth about 0.2 ps. The final chain run and the first lock run, run again by hand at a 2 ps limit and trtol 0.2, moved by 0.19 and 0.04 ps.

## 3. Comparison with the loop and spur benches

The chain with the stand-in's divided clock balances at -7.485 ps, against -7.49 ps for the loop bench's settling run at tt taken to 1.2 us (R44). The closed loop adds nothing measurable to the offset of its detector, pump and filter.

The chain with the divided clock driven through two inverters balances at -8.193 ps at the detector's inputs and -9.205 ps at the sources, against -8.251 and -9.292 ps in the spur bench of the CI run. The spur bench also loads vctrl with the V-to-I and the ring's mirrors and steps at 20 ps, and its lock voltage is 0.3675 V. Its divided clock reaches the detector 1.01 ps later than its reference (10.17 against 9.16 ps from the source), because div_clk also drives the logic's clock inverter, so the balance at the sources is 1.0 ps below that at the inputs.

The chain with the inverter-driven divided clock balances 0.71 ps below the one with the stand-in's. The divided edge from two inverters is slower than the stand-in's fitted edge (7.0 ps from 10 to 90 %), and its input inverter takes 4.12 ps against 3.56 ps, which is worth -0.55 ps. The slower fb_inv edge also slows the down set path by 0.16 ps, worth -0.16 ps. The other terms agree within 0.01 ps.

## 4. Dummy switches

Each branch's source feeds the dummy node through a PMOS dummy switch on up_gate while its up output switch is off, and each sink takes its current from the dummy node through an NMOS dummy switch on dnb_gate. At the end of a pulse the dummy switches turn on and the output switches turn off. A dummy gate's edge couples charge into the branch's source or sink node, and whatever arrives while the output switch still conducts goes to vctrl. The down side's dummy turns on with a rising gate, which puts a positive charge into vctrl, and the up side's with a falling gate, which puts in a negative one. The switches of branches 2 and 4 share the gates of branch 1, so at code 1 all 84 fins of dummy and output switch on each side toggle while only branch 1's 12 carry current.

The table below gives the dummy switches' lead over their output switches' turn-off at vdd/2, with the pump's term in each run. The last row is the lock run with the up dummy's source pulse ended 0.86 ps earlier and the down dummy's 0.86 ps later, run by hand from the deck of pump_lock1.

| Run | Up dummy lead, ps | Down dummy lead, ps | Pump term, ps |
|---|---|---|---|
| pump_aligned, inputs together | 2.51 | 0.07 | +2.88 |
| pump_skew, output switches at the lock | 2.51 | 0.07 | +2.41 |
| pump_lock1, all gates at the lock | 1.22 | 1.37 | -7.37 |
| pump_lock1, dummies moved by hand | 2.11 | 0.50 | -0.01 |

A dummy turning on 1 ps later moves the pump's term by -4.32 ps on the up side and by +4.28 ps on the down side (pump_up_later and pump_dnb_later). In the aligned run the pump's own drivers give the up dummy a lead of 2.5 ps and the down dummy almost none. In the chain the detector's complementary outputs (up from a pass gate and upb from an inverter, dn and dnb alike) leave the two leads nearly equal, and the dummy term of -9.78 ps in Section 2 is the move between these two states. The hand run shows that the slopes hold over the 0.86 ps moved, and that leads of about 2.1 and 0.5 ps would leave the pump with no net charge at the lock.

## 5. What would reduce it

These changes were not made, and only the hand run of Section 4 was run.

- The dummy switches' turn-on against the output switches' turn-off sets the offset. Moving the up dummy's turn-on about 0.9 ps earlier and the down dummy's about 0.9 ps later than at present would bring the pump's term from -7.4 ps to about zero (Section 4), and the static phase error to about the detector's and drivers' -0.7 ps, before the terms are taken again.
- At 4.3 ps for each ps, a skew of 0.1 ps between corners or wire loads moves the offset by 0.4 ps, so a fix by timing alone must hold its leads over ss, ff and doubled wire loads. Gating the switch drivers of disabled branches would leave 12 of the 84 fins a side toggling at code 1, which should cut the charge that each edge couples, and with it the slope, by about the same ratio.
- The detector's set and release terms (+1.29 and -1.16 ps) and the drivers' term (-0.82 ps) nearly cancel and need no change. The pump's DC mismatch and the leakage are under 0.1 ps.

The offset is known at tt only. Doubled wire loads, ss and ff, and the transistor divider's edge in the whole PLL (8.05 ps rise against the stand-in's 7.01 ps) were not run.
