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
SPICE subcircuit of ASAP7 BSIM-CMG devices. The logic (sequencer, band search,
lock detection, registers) is SystemVerilog and is not built yet.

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

The table below gives the figures of the present design. Every figure is
from the schematic (nothing is drawn on ASAP7), and names the bench, corner
and configuration that made it. The datasheet (doc/datasheet.rst) holds the
full tables and the open items.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Closed loop on transistors, N = 15, 250 ps start | stops at 281.7 ns, not locked | at least 32 locked cycles | schematic, loop bench, tt, signoff/naiad_step.toml |
| Largest phase error and error at the gear change | -900 ps, -132 ps | | schematic, loop bench, tt, signoff/naiad_step.toml |
| Closed loop on stand-ins, detector and pump on transistors | 88 locked cycles, 5.90 ps static error | | schematic and behavioural, loop bench with stand-ins, tt |
| Lowest band at 0.15 V | 1.655 / 1.382 / 1.831 GHz | at most 2.0 GHz | schematic, vco bench, tt / ss / ff, signoff/naiad_step.toml |
| Highest band at 0.55 V | 6.880 / 5.098 / 8.959 GHz | at least 3.75 GHz | schematic, vco bench, tt / ss / ff, signoff/naiad_step.toml |
| Least overlap of adjacent bands | 25.3 / 33.6 / 20.2 % | at least 10 % | schematic, vco bench, tt / ss / ff, signoff/naiad_step.toml |
| Local Kvco/f over 0.15 to 0.55 V | 0.363 to 0.543 /V | 0.35 to 0.75 /V (plan) | schematic, vco bench, worst over tt, ss, ff |
| Pump up/down mismatch, systematic | 0.109 / 0.654 / 0.047 % | at most 2 % | schematic, pump bench, tt / ss / ff, signoff/naiad_step.toml |
| Detector reset delay | 37.2 / 50.4 / 28.4 ps | 30 to 50 ps (plan) | schematic, pfd bench, tt / ss / ff, signoff sim |

The oscillator and pump rows are met at every corner. The closed loop on
transistors is not yet met: the tt run stopped at 281.7 ns, still settling
from a preset that was timed while the bias was waking up. Its rows, the
model's rows, the mismatch run, the reference spur, the divider's short-pulse
count and every row of the logic are open and listed in signoff/pending with
their reasons. The 282 ns of the tt run took 33 minutes, so the whole run
takes well over the 30 minutes that a corner should take.

## 3. Commands

`make run` runs the closed loop on transistors at the typical corner, prints
its figures and writes the lock-transient plot to doc/plots/.

`make test` runs the unit tests (pytest), then `signoff run
signoff/naiad_step.toml` whole. CI (.ci/run) installs the packages and runs
`make test`.

Other targets: `make blocks` runs each block's own bench at one corner
(`CORNER=tt` by default), `make vco` the oscillator bench, and
`make standins SWAP=cp,pfd` the closed loop with the named blocks replaced by
the behavioural stand-ins in benches/standins/.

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
| benches/ | ngspice decks of each block, the command benches vco.py and loop.py, and behavioural stand-ins |
| model/ | measurement code and the ngspice runner (Python) |
| tests/ | pytest of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
