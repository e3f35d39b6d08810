#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py : closed-loop bench of the whole PLL
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure, ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
REF_PERIOD   = 4e-9
RATIO        = 15
TARGET_HZ    = RATIO / REF_PERIOD
PHASE_STEP   = 250e-12
FAST_CYCLES  = 64
STOP         = 700e-9
PILOT_STOP   = 6e-9
OPEN_STOP    = 8e-9
OPEN_FROM    = 4e-9
VCTRL_TOL    = 0.5e-3
SPAN         = (0.15, 0.55)
PRESET_RUNS  = 10
FAST_CODE    = 4
NARROW_CODE  = 1
LOAD         = "20f"
EDGE         = "20p"
MAX_STEP     = "5p"
WINDOW       = 25e-12
CHARGE_TOLERANCE = ("1e-16", "1e-18")
FINAL_CYCLES = 32

BLOCKS = {
    "bias": ["naiad_bias"],
    "pfd": ["naiad_pfd"],
    "cp": ["naiad_cp", "naiad_cp_amp"],
    "lpf": ["naiad_lpf"],
    "vi": ["naiad_vi"],
    "ring": ["naiad_ring", "naiad_ring_stage"],
    "div": ["naiad_div", "naiad_div23"],
    "outbuf": ["naiad_outbuf"],
}
UPPER = {"cp": "naiad_cp", "ring": "naiad_ring", "div": "naiad_div"}
STANDINS = ROOT / "benches" / "standins"
VECTORS = ["v(ref_clk)", "v(div_clk)", "v(xpll.vctrl)", "i(vdd)", "v(xpll.ring_out)"]
COLUMNS = ["ref", "div", "vctrl", "supply", "ring"]

# stand-in oscillator: f = 10 MHz + 2 GHz * 1.05**band * (v + 1.3) / 1.65
STANDIN_BAND = 13


# ----------------------------------------------------------------------------
# Netlist assembly
# ----------------------------------------------------------------------------
def drop_subcircuits(text, names):
    """Remove the .subckt ... .ends blocks of the named cells."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def cells_text(netlist, standins):
    """The leaf netlist with stand-ins swapped in, and the upper cells."""
    text = Path(netlist).read_text()
    dropped = {cell for block in standins for cell in BLOCKS[block]}
    text = drop_subcircuits(text, dropped)
    for block in sorted(standins):
        text += (STANDINS / f"{BLOCKS[block][0]}.sp").read_text()
    for block, cell in UPPER.items():
        if block not in standins:
            text += (ROOT / "spice" / f"{cell}.sp").read_text()
    text += (ROOT / "spice" / "naiad_pll.sp").read_text()
    return text


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def level(name, value):
    """A static control through a kit inverter, so the source is inverted."""
    source = "0" if value else "{vdd}"
    return (f"V{name} {name}_src 0 {source}\n"
            f"X{name} 0 vdrive {name}_src {name} INVx1_ASAP7_75t_R\n")


def stepped(name, before, after, at):
    """A control that changes once, at time `at`, through a kit inverter."""
    high, low = "{vdd}", "0"
    first = low if before else high
    second = low if after else high
    return (f"V{name} {name}_src 0 PWL(0 {first} {at:.6e} {first} "
            f"{at + 20e-12:.6e} {second})\n"
            f"X{name} 0 vdrive {name}_src {name} INVx1_ASAP7_75t_R\n")


def reference(first_edge):
    """ref_clk: a pulse source with real edges through two kit inverters."""
    if first_edge is None:
        source = "Vref ref_src 0 0\n"
    else:
        half = REF_PERIOD / 2
        source = (f"Vref ref_src 0 PULSE(0 {{vdd}} {first_edge - 10e-12:.6e} {EDGE} {EDGE} "
                  f"{half - 20e-12:.6e} {REF_PERIOD:.6e})\n")
    return (source
            + "Xref1 0 vdrive ref_src ref_bar INVx1_ASAP7_75t_R\n"
            + "Xref2 0 vdrive ref_bar ref_clk INVx1_ASAP7_75t_R\n")


def deck(header, cells_file, band, first_edge, stop, gears, initial):
    """The loop deck; first_edge None holds ref_clk low.

    gears is (first code, second code, time of the change or None).
    """
    first_code, second_code, switch_at = gears
    bits = [(band >> index) & 1 for index in range(4)]
    ratio = RATIO - 8
    lines = [
        "naiad-step closed loop",
        f".include {header}",
        f".include {cells_file}",
        f".param ndiv={RATIO}",
        "* Device evaluation sets the run time. KLU and looser absolute tolerances",
        "* (10 uV, 0.1 nA) took a third off it and moved divider edges by under",
        "* 0.1 ps over the first 5 ns. chgtol brings the kit cells' small inner",
        "* nodes under step control, which they escape at the default.",
        f".option method=trap klu vntol=1e-5 abstol=1e-10 chgtol={CHARGE_TOLERANCE[0]}",
        "",
        "* supplies: the PLL alone on vdd",
        "* The drivers' supply ramps up: kit inverters switched hard from the zero",
        "* start (uic) stopped runs with a time step too small at their inner nodes.",
        "Vdd vdd 0 {vdd}",
        "Vdrive vdrive 0 PWL(0 0 100p {vdd})",
        "",
        "* reference",
        reference(first_edge),
        "* preset codes",
    ]
    for index in range(3):
        lines.append(level(f"p{index}", (ratio >> index) & 1))
    for index in range(4):
        lines.append(level(f"band{index}", bits[index]))
    lines.append(level("n_req", 0))
    lines.append(level("preset_en", 0))
    lines.append(level("pd", 0))
    for index in range(3):
        before = (first_code >> index) & 1
        after = (second_code >> index) & 1
        if switch_at is None or before == after:
            lines.append(level(f"gear{index}", before))
        else:
            lines.append(stepped(f"gear{index}", before, after, switch_at))
    lines += [
        "* PLL and tile clock load",
        "Xpll ref_clk p0 p1 p2 n_req n_ack gear0 gear1 gear2 band0 band1 band2 band3",
        "+ preset_en pd clk_out div_clk vdd 0 naiad_pll",
        f"Cload clk_out 0 {LOAD}",
        "",
        "* preset control voltage and start state",
        ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()),
        "",
        ".control",
        f"save {' '.join(VECTORS)}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP} uic",
        "set wr_singlescale",
        f"wrdata waves.txt {' '.join(VECTORS)}",
        "echo naiad_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def initial_state(cells, standins, vctrl, vdd):
    """Filter nodes at the preset, detector in reset, ring nodes alternating.

    The whole loop has no operating point that ngspice can find (the
    detector's latches are metastable at DC), so the run starts from these
    nodes and zero volts elsewhere (uic).
    """
    state = {node: f"{vctrl:.6f}" for node in filter_nodes(cells)}
    if "pfd" not in standins:
        state["xpll.xpfd.up_pre"] = f"{vdd}"
        state["xpll.xpfd.dn_pre"] = f"{vdd}"
    if "ring" not in standins:
        for stage in range(1, 6):
            state[f"xpll.xring.ring{stage}"] = f"{vdd}" if stage % 2 == 0 else "0"
    return state


def filter_nodes(cells):
    """The filter's capacitor nodes, read from the naiad_lpf subcircuit."""
    nodes = ["xpll.vctrl"]
    inside = False
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "naiad_lpf"
            ports = [word.lower() for word in words[2:]]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "cC" and "cwire" not in line:
            for node in words[1:3]:
                node = node.lower()
                if node not in ports and node not in ("vss", "0"):
                    nodes.append(f"xpll.xlpf.{node}")
    return sorted(set(nodes))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def read_waves(folder):
    waves = np.loadtxt(folder / "waves.txt", ndmin=2)
    if waves.shape[1] != len(COLUMNS) + 1:
        raise ngspice.SimulationError(f"waves.txt: {waves.shape[1]} columns, "
                                      f"expected {len(COLUMNS) + 1}")

    # ngspice repeats a time point at breakpoints and events: keep the later sample
    waves = waves[np.append(np.diff(waves[:, 0]) > 0, True)]
    named = {"time": waves[:, 0]}
    named.update({name: waves[:, index + 1] for index, name in enumerate(COLUMNS)})
    return named


def first_feedback_edge(folder, vdd):
    waves = read_waves(folder)
    edges = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    edges = edges[edges > 0.5e-9]
    if edges.size == 0:
        raise ngspice.SimulationError("no div_clk edge in the pilot run")
    return float(edges[0])


def run_deck(text, folder, timeout):
    """Run a short loop deck, once more with a tighter chgtol if the step collapses."""
    try:
        ngspice.run(text, folder, timeout=timeout)
        return folder
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        tighter = text.replace(f"chgtol={CHARGE_TOLERANCE[0]}", f"chgtol={CHARGE_TOLERANCE[1]}")
        print(f"note: {folder.name} rerun with chgtol={CHARGE_TOLERANCE[1]} after: {error}",
              file=sys.stderr)
        ngspice.run(tighter, folder / "tighter", timeout=timeout)
        return folder / "tighter"


def open_loop_frequency(setup, band, vctrl, folder):
    """Ring frequency in the loop deck itself, pump off (code 0), ref_clk low."""
    header, cells_file, cells, standins, vdd = setup
    initial = initial_state(cells, standins, vctrl, vdd)
    used = run_deck(deck(header, cells_file, band, None, OPEN_STOP, (0, 0, None), initial),
                    folder, timeout=1800)
    waves = read_waves(used)
    edges = measure.edge_times(waves["time"], waves["ring"], vdd / 2, "rise")
    edges = edges[edges >= OPEN_FROM]
    if edges.size < 4:
        raise ngspice.SimulationError(f"{folder}: the ring did not run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def refine_preset(setup, band, vctrl, folder):
    """Secant search on vctrl for TARGET_HZ, stepping the band at the span's ends.

    The band comes from the oscillator bench, whose loads are lighter than the
    loop's, so the control voltage is found again on the loop deck itself.
    """
    points = []
    for run in range(PRESET_RUNS):
        frequency = open_loop_frequency(setup, band, vctrl, folder / f"run{run:02d}")
        points.append((vctrl, frequency))
        if len(points) >= 2:
            (v1, f1), (v2, f2) = points[-2:]
            slope = (f2 - f1) / (v2 - v1)
        else:
            slope = 0.45 * frequency
        if slope <= 0:
            raise ngspice.SimulationError("oscillator gain is not positive near the preset")
        target = vctrl + (TARGET_HZ - frequency) / slope
        if abs(target - vctrl) < VCTRL_TOL and SPAN[0] <= target <= SPAN[1]:
            return band, round(target, 4)
        if target > SPAN[1] and band < 15:
            band, vctrl, points = band + 1, 0.35, []
        elif target < SPAN[0] and band > 0:
            band, vctrl, points = band - 1, 0.35, []
        else:
            vctrl = round(target, 5)
    raise ngspice.SimulationError(f"no preset within {VCTRL_TOL} V after {PRESET_RUNS} runs")


def preset(args, setup, netlist, folder):
    """Band and control voltage for TARGET_HZ."""
    if {"vi", "ring"} <= set(args.standin):
        scale = (TARGET_HZ - 1e7) / (2e9 * 1.05 ** STANDIN_BAND)
        return STANDIN_BAND, scale * 1.65 - 1.3
    if {"vi", "ring"} & set(args.standin):
        raise SystemExit("loop.py: the V-to-I and the ring are swapped together")
    import vco
    band, vctrl = vco.find_preset(setup[0], netlist, folder / "preset", TARGET_HZ)
    return refine_preset(setup, band, vctrl, folder / "preset_loop")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", default=os.environ.get("NAIAD_STANDIN", ""),
                        help="comma-separated blocks run as behavioural stand-ins")
    args = parser.parse_args()
    args.standin = [name for name in args.standin.split(",") if name]
    unknown = set(args.standin) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"loop.py: unknown blocks {sorted(unknown)}")

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # cells with any stand-ins
    cells = cells_text(netlist, args.standin)
    cells_file = folder / "loop_cells.sp"
    cells_file.write_text(cells)
    setup = (header, cells_file, cells, args.standin, vdd)

    # band and vctrl for N = 15
    band, vctrl = preset(args, setup, netlist, folder)
    initial = initial_state(cells, args.standin, vctrl, vdd)

    # pilot: the free-running start gives the first feedback edge
    pilot = folder / "pilot"
    gears = (FAST_CODE, FAST_CODE, None)
    pilot = run_deck(deck(header, cells_file, band, None, PILOT_STOP, gears, initial),
                     pilot, timeout=1800)
    first_div = first_feedback_edge(pilot, vdd)
    first_ref = first_div + PHASE_STEP
    switch_at = first_ref + (FAST_CYCLES - 0.5) * REF_PERIOD

    # closed loop
    run = folder / "closed"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    gears = (FAST_CODE, NARROW_CODE, switch_at)
    # no second try here: at the tighter chgtol the 700 ns run takes hours
    ngspice.run(deck(header, cells_file, band, first_ref, STOP, gears, initial),
                run, timeout=3 * 3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # figures
    waves = read_waves(run)
    if waves["time"][-1] < STOP * 0.999:
        raise ngspice.SimulationError(f"closed loop stopped at {waves['time'][-1]:.3e} s")
    ref_edges = measure.edge_times(waves["time"], waves["ref"], vdd / 2, "rise")
    div_edges = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    cycle_times, errors = measure.phase_errors(ref_edges, div_edges, REF_PERIOD)
    locked = measure.locked_cycles(errors, WINDOW)
    static = measure.static_phase_error(errors, FINAL_CYCLES)
    narrow = cycle_times >= switch_at
    peak = cycle_times[narrow][np.argmax(np.abs(errors[narrow]))]
    tau = measure.decay_constant(cycle_times, errors, peak)
    window_start = ref_edges[-FINAL_CYCLES - 1]
    power = measure.supply_power(waves["time"], waves["supply"], vdd,
                                 window_start, ref_edges[-1])

    # summary for the plot
    step = max(1, waves["time"].size // 4000)
    np.savetxt(folder / "vctrl.csv",
               np.column_stack([waves["time"][::step], waves["vctrl"][::step]]),
               delimiter=",", header="time_s,vctrl_v")
    np.savetxt(folder / "phase.csv", np.column_stack([cycle_times, errors]),
               delimiter=",", header="time_s,error_s")

    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"locked_cycles = {locked}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"decay_tau_ns = {tau * 1e9:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"final_vctrl_v = {waves['vctrl'][-1]:.4f}")
    print(f"closed_loop_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
