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
inside it. The logic (sequencer, band search, lock detection, registers) is
SystemVerilog and is not built yet.

## 1. Block diagram

```
 ref_clk ─►┌─────┐ up/upb ┌──────────────┐ vctrl ┌───────┐ itune ┌──────────────┐ ring ┌────────┐
           │ PFD │───────►│ pump, 2 amps │──┬───►│ V-to-I├──────►│ ring, 5 stage├──┬──►│ outbuf ├─► clk_out
 div_clk ─►│     │ dn/dnb │ 3 branches   │  │    └───────┘       │ 4-bit bank   │  │   └────────┘   20 fF
    ▲      └──▲──┘───────►└──────────────┘  │                    └──────────────┘  │
    │         │ hold        ▲ gear[2:0]  ┌──┴──┐ preset      vmid   band[3:0] ▲    │
    │         └─────────────┼────────────│ LPF │◄──── preset_en ◄── bias      │    │
    │                       │            └─────┘                              │    │
    │  p[2:0], n_req        │                                                 │    │
    └──── divider: retimer + three TSPC 2/3 cells ◄────────────────────────────────┘
```

## 2. Results

The table below gives the main figures of the present design. Every figure
is from the schematic (nothing is drawn on ASAP7) and names the bench,
corner and configuration that made it. The loop, oscillator and pump figures
were printed by the sign-off run of CI (.ci/run on a clean clone,
2026-12-20); the divider's by its own bench, run with `signoff sim` at each
corner; the whole transistor loop's by `make loop-full`. The datasheet holds
the full tables, the runs behind them and the open items.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Closed loop, locked cycles of 175 | 168 / 168 / 157 | at least 32 | schematic with a fitted oscillator and divider, loop bench (settling run), tt / ss / ff, signoff/naiad_step.toml |
| Static phase error, narrow gear | 4.03 / 0.44 / 5.82 ps | at most 10 ps | same run |
| Whole transistor PLL from lock, divided periods without 15 ring periods | 0 / 0 / 0 | 0 | schematic, loop bench (transistor runs), tt / ss / ff |
| Early minus late phase gap over ten cycles | 40.5 to 25.0 / 40.1 to 20.3 / 40.3 to 14.7 ps | must shrink | schematic, loop bench (transistor runs), tt / ss / ff |
| Whole 700 ns transistor loop, locked cycles of 170 / static phase error | 163 / 2.63 ps | at least 32 / at most 10 ps | schematic, `make loop-full CORNER=tt` (3 ps step limit), run outside sign-off, tt |
| Power at 3.75 GHz into 20 fF | 0.698 mW | at most 12 mW | schematic, loop bench (transistor runs), tt |
| Lowest band at 0.15 V | 1.726 / 1.551 / 1.834 GHz | at most 2.0 GHz | schematic, vco bench, tt / ss / ff, signoff/naiad_step.toml |
| Highest band at 0.55 V | 5.144 / 4.071 / 6.522 GHz | at least 3.75 GHz | schematic, vco bench, tt / ss / ff |
| Least overlap of adjacent bands | 51.8 / 52.8 / 48.8 % | at least 10 % | schematic, vco bench, tt / ss / ff |
| Local Kvco/f over 0.15 to 0.55 V | 0.303 to 0.606 /V | 0.35 to 0.75 /V (plan) | schematic, vco bench, worst over tt, ss, ff |
| Pump up/down mismatch, systematic | 0.109 / 0.79 / 0.045 % | at most 2 % | schematic, pump bench fed by naiad_bias, tt / ss / ff |
| Divider, ratios 8 to 15 loaded through n_req | 0 wrong | | schematic, div bench, tt / ss / ff |

The oscillator, pump and closed-loop rows are met at every corner. The
model's rows, the mismatch run, the reference spur, the divider's
short-pulse count and every row of the logic are open and listed in
signoff/pending with their reasons. The local Kvco/f at ss falls under the
plan's 0.35 /V, which the model's rows will have to absorb.

## 3. Commands

`make run` runs the closed loop's two runs at the typical corner (15 to 25
minutes, as the machine is loaded), prints their figures and writes the
lock-transient plot to doc/plots/.

`make test` runs the unit tests (pytest), then `signoff run
signoff/naiad_step.toml` whole. CI (.ci/run) installs the packages and runs
`make test`.

Other targets: `make blocks` runs each block's own bench at one corner
(`CORNER=tt` by default), `make vco` the oscillator bench, and `make
loop-full CORNER=tt` the whole 700 ns transistor loop, which takes about an
hour and runs outside sign-off.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45 and the ASAP7 PDK under `$PDK_ROOT`.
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
| benches/ | ngspice decks of each block, the command benches vco.py and loop.py, the settled start (settle.py) and the settling run's stand-in oscillator and divider |
| model/ | measurement code and the ngspice runner (Python) |
| tests/ | pytest of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
