# Random up/down mismatch far above the mismatch-run limit

## 1. Cause

The servo amplifier matches the replica's up and down currents, and every branch's source and sink are mirrors of the replica. With 115 mV of headroom at ss these devices run near weak inversion (gm/Id of 20 /V for the unit source and 22 /V for the unit sink at 0.35 V, tt), so each millivolt of threshold offset moves a current by about 2%. With single l=42n devices of 16 to 24 fins (4 to 5 mV sigma) the worst mismatch is 63 % at tt, 53 % at ss and 75 % at ff, each from seed 18 in gear code 2 at 0.15 V, with a median over the seeds of 23 %, 21 % and 26 % (pump_mc bench, tt, ss and ff, signoff/naiad_step.toml). The curves are flat in the control voltage, so the error is an offset of the current devices and not a loss of headroom.

The share of each group was found by scaling the threshold offsets of one group at a time, with every random draw kept in place (pump bench deck, seed 18, tt, run outside signoff). The table below gives the mismatch that each group causes alone.

| Group | Code 1 | Code 2 | Code 7 |
|---|---|---|---|
| all devices | 19.6 % | 63.2 % | 42.5 % |
| replica source and sink | 42.8 % | 42.8 % | 42.8 % |
| branch sources and sinks | 24.4 % | 18.4 % | 2.4 % |
| both amplifiers | 1.0 % | 1.1 % | 1.1 % |
| switches | 0.2 % | 0.1 % | 0.1 % |

The replica's offset is common to every code, and the unit branch is the largest of the rest.

## 2. Attempt 1: servo on the dummy node

While a branch is idle, its source current flows through the up dummy switch into the dummy node and its sink current leaves through the down dummy switch. In this attempt the follower drove the dummy node through a 50 kohm sense resistor (400 fF on the node, 20 ns as on the reference filter), the replica was removed, and the servo amplifier compared the dummy node with the filtered control voltage and drove source_bias into a 50 pF hold capacitor with a 2 kohm zero. In the idle state the enabled branches' own sources and sinks are then matched, and only the amplifiers' offsets over 50 kohm remain.

The idle state does match. Operating points of the idle pump at the 20 seeds (codes 1 to 7, 0.15 to 0.55 V in 0.1 V steps, tt, a scratch deck run outside signoff) give a worst difference of 2.6 % between the summed source and sink currents, with a median of 1.3 %, and the dummy error with mm = 0 is 0.7 mV. A transient from the settled point with 100 ps up and down pulses every 4 ns (codes 1 and 7 at 0.35 V, tt, mm = 0, outside signoff) kept source_bias within 0.2 mV over 200 ns.

The pump bench, however, holds up or down for a whole DC sweep. While up is held, the dummy node carries the sink current alone, the servo drives source_bias to the rail, and nothing sets the up current. The table below gives the figures (pump and pump_mc benches, tt, signoff/naiad_step.toml, in a scratch copy of the project with this cell).

| Figure | Value |
|---|---|
| mismatch_pct, pump bench, mm = 0 | 177 % (260 uA up against 20.5 uA down at code 1) |
| mismatch_pct, pump_mc bench | 184 %, median 180 % |
| cpu_s, pump_mc bench | 233 |

A DC analysis has no memory, so no servo that reads the idle state can set the current of a held pulse in this bench. The scheme needs a hold switch on source_bias that opens while up or down is asserted, and a pump bench that measures the charge of pulses in a transient. The servo's gain is also far too high for an on-chip hold capacitor. With 0.3 mS for the amplifier and up to 135 for the sense (the sources' gm at code 7 times 50 kohm), a 3 MHz servo needs about 2 nF. A long relock pulse pulls the dummy node down by the whole sink current over the sense resistor, so a clamp across the resistor would be needed as well. This attempt was not kept.

## 3. Attempt 2: more fins on the current devices

Every current device (input diode, replica source and sink, branch sources and sinks) was given four times its fins at l=42n and the same current. The mismatch fell by only 1.45 rather than 2, because the lower density raised gm/Id from 20 to 28 /V for the source and from 22 to 31 /V for the sink (0.35 V, tt). Four more replica units in parallel then removed most of the replica's share. The table below gives the figures (pump and pump_mc benches, tt, signoff/naiad_step.toml, in a scratch copy with each cell).

| Cell | pump_mc worst | Median | Systematic | Pump power | pump_mc cpu_s |
|---|---|---|---|---|---|
| single devices (start) | 63.2 % | 22.6 % | 0.109 % | 159 uW | 283 |
| four times the fins | 43.0 % | 15.9 % | 0.159 % | 163 uW | 296 |
| the same, replica of eight units | 28.8 % | 10.6 % | 0.159 % | 266 uW | 312 |

This attempt was not kept, because it stays far from 5 % and raises the systematic figure at tt.

## 4. Attempt 3: stacked current devices

Every current device became a series stack of l=42n segments, each with as many times the fins as there are segments. The density, gm/Id and headroom stay as before, while the threshold spread falls with the square root of fins times segments. Every stack has the same depth, because a stack of another depth does not mirror the replica exactly. The table below gives the steps (pump and pump_mc benches, tt, signoff/naiad_step.toml, in scratch copies and then in the project).

| Cell | pump_mc worst | Median | Systematic | Pump power | pump_mc cpu_s |
|---|---|---|---|---|---|
| four segments, four times the fins, replica of eight units | 8.1 % | 3.7 % | 0.066 % | 256 uW | 532 |
| eight segments on branch 1, four elsewhere | not run | | 2.45 % | | |
| eight segments, eight times the fins, replica of four units | 4.1 % | 1.9 % | 0.050 % | 211 uW | 900 (scratch), 1161 (project) |

With four segments the worst seed (20, code 1) was left almost wholly with the unit branch (7.2 % of its 8.1 %), and the replica added 0.5 %. The last row met the limit at tt, and was run at the other corners. The table below gives its figures (pump and pump_mc benches, signoff/naiad_step.toml).

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct, pump_mc | 4.12 % | 11.39 % | not run |
| worst seed, code, vctrl | 6, 4, 0.425 V | 12, 1, 0.55 V | |
| median over the seeds | 1.93 % | 2.28 % | |
| mismatch_pct, pump | 0.050 % | 0.801 % | 0.0064 % |
| iup and idn at code 1 | 20.27, 20.26 uA | 16.21, 16.12 uA | 26.58, 26.58 uA |
| pump_power_uw | 211 | 158 | 296 |
| pump bench CPU | 71 s | 57 s | 147 s |

Four problems stopped this cell.

- At ss the mismatch rises steeply above 0.5 V for every code (seed 12: 1.7 % at 0.35 V, 3.8 % at 0.5 V, 11.4 % at 0.55 V). The amplifiers' offsets alone give 10.6 % there, against 1.6 % at 0.15 V, and the replica alone 0.8 % (pump bench deck, seed 12, ss, outside signoff). The source runs in triode at that end, where its current follows its drain voltage, so the servo amplifier's offset, which holds the replica's drain a few millivolts off out, passes into the up current.
- The loop bench stopped at tt while finding the operating point for its first run. The inner nodes of the disabled stacks float between off segments and were still moving by 1.6 mV in the last 100 ns of the 600 ns operating-point transient. Switching only the segment at the rail, with the others left biased, holds those nodes but lets the off segment leak into out at the full drain voltage. The systematic mismatch then rose to 0.128 % at tt and 4.54 % at ss (17.08 uA up against 16.36 uA down at 0.35 V), so that variant fails the pump bench. It did settle and lock in the loop bench at tt (168 locked cycles, 2.20 ps static phase error, no count or sign error, model_error_pct 6.9, 4.32 mW), so the larger gate and drain loads by themselves did not upset the loop. A separate small gear switch at the rail of each always-biased stack was tried next, but the pump bench's DC sweeps did not converge with it at tt or ss, and it was not pursued.
- At ff every sweep of the pump bench needs source stepping to converge, and the pump bench alone took 147 CPU-seconds. At that rate the pump_mc bench at ff would take about 50 CPU-minutes (not run), and at tt and ss the pump and pump_mc benches together took 21 and 15 CPU-minutes, against 10 a corner in the verification plan.
- The gate load is 57 times larger (76 fF for a source unit against 1.3 fF), and the drain capacitance of the switch nodes about 8 times larger.

## 5. Result

No attempt meets the mismatch-run limit at every corner without breaking another row or the loop bench, so the cell keeps its single current devices and the row stays unmet at 63 % (tt), 53 % (ss) and 75 % (ff).

Reaching 5 % at every corner needs three things together. The current devices need about 64 times their gate area at the present density (attempt 3), and a way to disable a stack that neither leaves its inner nodes floating nor leaks through a single off segment, which was not found here. The servo amplifier's offset must fall to about a quarter (roughly 16 times its input and mirror area), which would bring the 10.6 % at the triode end at ss under 3 %. The pump and pump_mc benches then need a cheaper solution, above all at ff, where every sweep fell back to source stepping. A servo on the dummy node (attempt 1) removes the device mismatch at no area cost, but only with a hold switch, a transient pump bench and a low-gain servo.
