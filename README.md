<!--
  ----------------------------------------------------------------------------
  README.md : naiad-step clock generator
  ----------------------------------------------------------------------------
-->
# naiad-step

naiad-step is a per-tile clock generator for a many-core accelerator. It is an
integer-N charge-pump PLL with a banded ring oscillator on ASAP7 at 0.7 V,
giving N x 250 MHz (N = 8 to 15, 2.0 to 3.75 GHz) into a 20 fF tile clock
buffer. The pump is a dual-amplifier matched charge pump with three
binary-weighted branches, so the loop runs in a fast gear while N changes and
in a narrow gear once it has settled. Every analog block is a hand-written
SPICE subcircuit of ASAP7 BSIM-CMG devices, and no kit standard cell is used
inside it. The logic (sequencer, band search, lock detection, gears, ratio
handshake, registers, output enable) is SystemVerilog in rtl/, and a
phase-domain model in model/ takes every block's measured behaviour at each
corner. The tile sees the ring through a glitch-free gate, which the logic
closes through band searches, band changes and steps up into N = 14 and 15,
whose first cycles overshoot past 3.75 GHz.

## 1. Block diagram

```
 ref_clk ─►┌─────┐ up/upb ┌──────────────┐ vctrl ┌───────┐ itune ┌──────────────┐ ring ┌──────┐  ┌────────┐
           │ PFD │───────►│ pump, 2 amps │──┬───►│ V-to-I├──────►│ ring, 5 stage├──┬──►│ gate ├─►│ outbuf ├─► clk_out
 div_clk ─►│     │ dn/dnb │ 3 branches   │  │    └───────┘       │ 4-bit bank   │  │   └──▲───┘  └────────┘   20 fF
    ▲      └──▲──┘───────►└──────────────┘  │                    └──────────────┘  │      │
    │         │ hold        ▲ gear[2:0]  ┌──┴──┐ preset      vmid   band[3:0] ▲    │      │ clk_en
    │         └─────────────┼────────────│ LPF │◄──── preset_en ◄── bias      │    │      │
    │                       │            └─────┘                              │    │      │
    │  p[2:0], n_req        │                                                 │    │      │
    └──── divider: retimer + three TSPC 2/3 cells ◄────────────────────────────────┘      │
                        logic: sequencer, band table, lock, gears, registers ──────────────┘
```

## 2. Results

The table below gives the main figures of the present design. Every figure
names the bench, corner and configuration that made it. Unless the table
says otherwise, they were printed by the sign-off run of CI (.ci/run on a
clean clone of 8469fcc, 2026-12-22, 20.3 minutes on 8 cores), at tt / ss / ff
with signoff/naiad_step.toml, with junction areas on every device. Circuit
figures are from the schematic (nothing is drawn on ASAP7), model figures
from the phase-domain model with parameters from the schematic, and logic
figures from a behavioural run. The datasheet holds the full tables, the
runs behind them and the open items.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Closed loop, locked cycles | 301 / 362 / 240 | at least 32 | schematic with a fitted oscillator and divider, loop bench (settling run to 1,230 / 1,480 / 980 ns, the last capped) in the sequencer's band 12 / 15 / 10 |
| Static phase error, narrow gear, settled | 2.64 / 3.62 / 2.94 ps | at most 10 ps | same run |
| Static phase drift, last two 32-cycle means | 0.005 / 0.003 / 0.002 ps | at most 0.5 ps | same run |
| Whole transistor PLL from lock, divided periods without 15 ring periods | 0 / 0 / 0 | 0 | schematic, loop bench (transistor runs) |
| Early minus late phase gap over ten cycles | 40.5 to 16.2 / 40.3 to 23.0 / 39.9 to 9.1 ps | must shrink | schematic, loop bench (transistor runs) |
| Model against the loop's runs (model_error_pct) | 6.8 / 4.9 / 7.2 % | at most 20 % | model and schematic, loop bench |
| Power at 3.75 GHz into 20 fF | 4.36 mW | at most 12 mW | schematic, loop bench (transistor runs), tt |
| Fast-gear phase margin, worst over N = 8 to 15 | 64.4 / 65.7 / 63.3 deg | at least 50 deg | model, model bench |
| Fast-gear bandwidth, highest | 13.0 / 10.0 / 16.1 MHz | at most 25 MHz | model, model bench |
| Relock 12 to 13 to 0.1 % | 0.818 us at ss | at most 1 us (stretch 0.5 us) | model, model bench, ss |
| Integrated jitter, 10 kHz to 125 MHz (estimate) | 3.17 ps at ss | at most 5 ps (stretch 4 ps) | model bench, ss, from the ring's ISF and .noise, reference taken as noiseless |
| Lowest band at 0.15 V / highest at 0.55 V | 1.683 / 1.516 / 1.776 and 5.621 / 4.380 / 7.230 GHz | at most 2.0 / at least 3.75 GHz, and at least 4.31 GHz at the top (project row) | schematic, vco bench |
| Least overlap of adjacent bands | 52.9 / 53.0 / 51.4 % | at least 10 % | schematic, vco bench |
| Pump up/down mismatch, systematic | 0.109 / 0.79 / 0.045 % | at most 2 % | schematic, pump bench fed by naiad_bias |
| Pump mismatch over 20 fixed seeds | 63.2 / 53.2 / 74.5 % | at most 5 % | schematic, pump_mc bench: missed |
| Reference spur, narrow gear | -105.8 / -85.4 / -88.9 dBc | at most -35 dBc | schematic, spur bench |
| Divider, short phases over 8 ratio changes / wrong counts from the top band | 0 / 0 | 0 | schematic, divider bench |
| Logic bench, failed checks of 970,564 / lock in a band change / unknown after reset | 0 / 0 / 0 | 0 | behavioural, logic bench (cocotb on Icarus around the model, with random sequences at five seeds) |
| Highest output with the gate open over the kept steps of one | 3.131 / 3.352 / 2.955 GHz | at most 3.75 GHz | model, model bench (gated steps: 3.67 GHz at tt from 13 to 14, 3.86 GHz at ss from 14 to 15, none at ff) |
| Output gate, runt phases with clk_en stepped across a ring period | 0 / 0 / 0 | 0 | schematic, clkgate bench (lowest band at 0.15 V, top band at vdd) |
| Ring output edges from 1 ns after pd | 0 / 0 / 0 | 0 | schematic, ring_pd bench |
| Whole 900 ns transistor loop, locked cycles of 220 / static phase error / drift | 214 / 7.09 ps / 0.30 ps (settling run over the same cycles 7.51 ps) | at least 32 / at most 10 ps / at most 0.5 ps | schematic, `make loop-full CORNER=tt` (3 ps step limit) from 733a335, before the junction areas, outside sign-off, tt; not run on the present design |
| Static phase error by source at tt, largest term | -9.78 ps from the pump's dummy switch timing, -8.05 ps in all | none | schematic, `make offset` at 7b68e0c, before the junction areas, outside sign-off; not run on the present design |

The pump's mismatch run misses its row, and the logic's flow is not built.
These and every other open item are listed in signoff/pending with their
reasons.

## 3. Commands

`make run` installs the Python packages of requirements.txt, runs the closed
loop's two runs at the typical corner (about 15 minutes with two ngspice runs
at a time and the settling run beside them), prints their figures and
writes the lock-transient plot to doc/plots/.

`make test` installs the same packages, runs the unit tests (pytest), then
`signoff run signoff/naiad_step.toml` whole. It shares the machine's cores
(`JOBS`, nproc by default) between the benches that signoff runs side by
side (`BENCHES`, half as many again as JOBS / POOL: 6 on 8 cores, 1 on 2)
and each bench's own pool of ngspice runs (`POOL`, 2 from two cores up),
which the benches read as NAIAD_POOL. CI (.ci/run) installs the system
packages and runs `make test`.

Other targets run one bench at one corner (`CORNER=tt` by default): `make
blocks` each block's own bench, and `make vco`, `make model`, `make pump-mc`,
`make divider`, `make spur`, `make preset`, `make clkgate` and `make
ring-pd` the benches of those names.
`make logic` runs the logic's bench, `make band-table` the whole band table
of one corner for tests/cases, `make offset` the static phase error's terms
by source at tt, and `make loop-full CORNER=tt` the whole transistor loop
for as long as that corner's settling run, whose stop follows from the
model's own settling run, and runs outside sign-off. `make slowdown` gives
the largest slowdown of every band that the committed band tables still
cover, from the model bench's figures (`MODEL_RUN` names a model bench run
to take instead).

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45, Icarus Verilog and the ASAP7 PDK under
`$PDK_ROOT`. cocotb, NumPy, SciPy and matplotlib come from PyPI
(requirements.txt).
`signoff run` runs the project's benches at the typical, slow and fast
corners and holds each figure to the specification's limits, which are kept
in signoff/naiad_step.limits.toml. The last line of its output is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints, with
its reason.

## 5. Layout of the repository

The folders below hold the sources.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, named as the cell, and the wire-load and mismatch parameters |
| benches/ | ngspice decks of each block, the command benches (vco, loop, model_bench with its noise runs in noise.py, pump_mc, divider, spur, clkgate, ring_pd, preset, logic), what they share (common.py: deck heads, settled starts, the ring's start, oscillator points, pump curves) and the settling run's stand-in oscillator and divider |
| rtl/ | the logic, synthesisable SystemVerilog |
| tb/ | the logic's cocotb bench around the model and its Icarus reset test |
| model/ | the phase-domain model, the noise estimate and the measurement code (Python) |
| tests/ | pytest of the model and measurement code, band tables in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
