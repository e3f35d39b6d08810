#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clkgate.py : output gate driven by the ring, enable stepped
# ----------------------------------------------------------------------------
"""Runt pulses and delay of naiad_clkgate on the running ring.

clk_en comes from a source that knows nothing of the ring. Its edges move
by 1/STEPS of the ring's period from one rise to the next, so that in one
transient a band its rises and its falls each cross a whole period.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# The package comes first, as benches/ holds a script of the same name.
from model import measure, ngspice  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STEPS        = 20           # enable offsets across one ring period
# The enable reaches the nor at most two and a half periods after its edge,
# so 3.5 periods on and off let clk_out run and then stand still for a
# whole period in every window.
ON_PERIODS   = 3.5          # clk_en high, ring periods
CYCLE        = 7            # ring periods from one rise of clk_en to the next
LEAD         = 3            # ring periods before the first rise
QUIET        = 1            # ring periods before each rise with clk_out still
RUNT_SHARE   = 0.9          # of the ungated ring's shortest phase
# Step limit and options of each band, at least 50 steps a cycle at its
# fastest corner. The period run takes the same, since the trapezoidal
# ring's frequency moves with the step and the enable's offsets are spaced
# by that period. Under the default chgtol the lowest band's start stopped
# with a time step too small on the bias cell's pd_b at 3 ps and 4 ps (ff,
# 2.96 and 0.81 ns), and with chgtol 1e-18 at 10 ps on the V-to-I's pd_b
# (ff, 4.85 ns); at 4 ps with chgtol 1e-18 it ran through.
SETTINGS     = {"low": ("4p", "chgtol=1e-18"), "top": ("2.5p", "")}
TIMEOUT      = 1800
VECTORS      = ["v(out)", "v(gated)", "v(clk_out)", "v(clk_en)", "v(xgate.held_b)"]
COLUMNS      = ["ring", "gated", "clk_out", "enable", "held_b"]


# ----------------------------------------------------------------------------
# Enable schedule
# ----------------------------------------------------------------------------
def schedule(period):
    """Times of clk_en's rises and falls at its source, and the run's stop."""
    if not period > 0:
        raise ValueError("the ring's period must be positive")
    spacing = CYCLE * period + period / STEPS
    first = common.SETTLE + LEAD * period
    rises = [first + index * spacing for index in range(STEPS)]
    falls = [rise + ON_PERIODS * period for rise in rises]
    return rises, falls, rises[-1] + spacing


def enable_levels(rises, falls):
    levels = [(0.0, 0)]
    for rise, fall in zip(rises, falls):
        levels += [(rise, 1), (fall, 0)]
    return levels


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def gate_deck(header, netlist, vdd, start, band, vctrl, setting, stop, rises=(), falls=()):
    """Ring into the gate, the gate into naiad_outbuf and the 20 fF load."""
    lines = ["naiad_clkgate on the ring", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / cell}.sp"
              for cell in ("naiad_ring", "naiad_clkgate")]
    levels = {"Vctrl": f"Vctrl vctrl 0 {vctrl:.6f}"}
    levels.update({f"Vband{bit}": f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}"
                   for bit in range(4)})
    lines += [""] + [levels.get(line.split()[0], line) for line in common.top_lines(vdd)]
    lines += [
        "Vdrive vdrive 0 {vdd}",
        "* enable from a source with no tie to the ring",
        common.driven("clk_en", enable_levels(rises, falls)).rstrip(),
        "Xgate   out clk_en gated vdd 0 naiad_clkgate",
        "Xoutbuf gated clk_out vdd 0 naiad_outbuf",
        f"Cload   clk_out 0 {common.LOAD_CAP}",
        "* the divider's first cell, the ring's other load in naiad_pll",
        "Xdiv23  out 0 vdd div_out mod_out vdd 0 naiad_div23",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("clk_en_src", "clk_en", "gated", "clk_out", "div_out", "mod_out")]
    lines += ["", "* settled bias and V-to-I held for the operating point, ring alternating"]
    lines += common.ic_lines(start)
    lines.append(common.ring_start_ic("xring", vdd))
    step, options = setting
    lines.append(f".option method=trap rshunt=1e10 {options}".rstrip())
    lines += ngspice.transient_control(VECTORS, stop, step)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def band_figures(waves, vdd, rises, falls, stop, period):
    """Runt pulses, gate delays and the enable's phases of one band's run.

    The gate must pass the ring in every window that clk_en opens and hold
    clk_out still for QUIET periods before the next rise, so a gate that
    never opens or never closes fails here instead of counting no runts.
    """
    level = vdd / 2
    time_axis = waves["time"]
    begin = rises[0]

    # every window opens and closes
    out_rises = measure.edge_times(time_axis, waves["clk_out"], level, "rise")
    out_edges = np.sort(np.concatenate(
        (out_rises, measure.edge_times(time_axis, waves["clk_out"], level, "fall"))))
    ends = list(rises[1:]) + [stop]
    for index, (rise, end) in enumerate(zip(rises, ends)):
        if not np.any((out_rises >= rise) & (out_rises < end)):
            raise ngspice.SimulationError(f"enable window {index}: clk_out never rose")
        if np.any((out_edges >= end - QUIET * period) & (out_edges < end)):
            raise ngspice.SimulationError(
                f"enable window {index}: clk_out still moved {QUIET} periods before "
                "the window's end")

    # output phases against the ungated ring's over the same stretch
    ring_starts, ring_lengths, _ = measure.phases(time_axis, waves["ring"], level)
    ring_lengths = ring_lengths[ring_starts >= begin]
    out_starts, out_lengths, _ = measure.phases(time_axis, waves["clk_out"], level)
    out_lengths = out_lengths[out_starts >= begin]
    runts = measure.runt_pulses(out_lengths, ring_lengths, RUNT_SHARE)

    # clk_en's edges against the ring's falling edges, on which the first flop samples
    ring_falls = measure.edge_times(time_axis, waves["ring"], level, "fall")
    gaps = {}
    for direction, wanted in (("rise", rises), ("fall", falls)):
        edges = measure.edge_times(time_axis, waves["enable"], level, direction)
        if edges.size != len(wanted):
            raise ngspice.SimulationError(
                f"clk_en: {edges.size} {direction} edges, expected {len(wanted)}")
        index = np.searchsorted(ring_falls, edges) - 1
        if np.any(index < 0):
            raise ngspice.SimulationError("clk_en moved before the ring's first falling edge")
        phase = np.sort((edges - ring_falls[index]) / period % 1)
        gaps[direction] = float(np.max(np.diff(np.append(phase, phase[0] + 1))))

    # the latch's output settles ahead of the ring's next rising edge
    ring_rises = measure.edge_times(time_axis, waves["ring"], level, "rise")
    held = np.sort(np.concatenate([measure.edge_times(time_axis, waves["held_b"], level,
                                                      direction)
                                   for direction in ("rise", "fall")]))
    held = held[held >= begin]
    if held.size != 2 * len(rises):
        raise ngspice.SimulationError(
            f"the gate's enable moved {held.size} times, expected {2 * len(rises)}")
    after = np.searchsorted(ring_rises, held)
    if np.any(after >= ring_rises.size) or np.any(after < 1):
        raise ngspice.SimulationError("the gate's enable moved outside the ring's run")
    # a move while the ring is high counts as negative, from the rise before it
    falls_before = np.searchsorted(ring_falls, held)
    low = ring_falls[np.maximum(falls_before - 1, 0)] > ring_rises[after - 1]
    margin = float(np.min(np.where(low, ring_rises[after] - held,
                                   ring_rises[after - 1] - held)))

    # delay through the gate while it passes the ring
    delays = []
    for direction in ("rise", "fall"):
        ring_edges = measure.edge_times(time_axis, waves["ring"], level, direction)
        gated = measure.edge_times(time_axis, waves["gated"], level, direction)
        delays.append(float(np.median(measure.gate_delays(ring_edges, gated[gated >= begin]))))
    return {
        "runt_pulses": runts,
        "shortest_ring_phase_ps": float(ring_lengths.min()) * 1e12,
        "shortest_out_phase_ps": float(out_lengths.min()) * 1e12,
        "out_phases": int(out_lengths.size),
        "enable_phase_gap": max(gaps.values()),
        "gate_delay_ps": max(delays) * 1e12,
        "enable_margin_ps": margin * 1e12,
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def ring_period(waves, vdd):
    """Mean period over the most whole pairs of ring periods after the start."""
    rises = measure.edge_times(waves["time"], waves["ring"], vdd / 2, "rise")
    try:
        return 1 / common.pair_frequency(rises[rises >= common.SETTLE])
    except ValueError as error:
        raise ngspice.SimulationError(f"period run: {error}") from error


def run_band(header, netlist, folder, vdd, start, band, vctrl, setting):
    """The ring's period with the gate closed, then the run with the enable stepped.

    Both runs are the same deck at the same step limit, so the offsets are
    spaced by the period that the stepped run will have.
    """
    folder = Path(folder)
    stop = common.stop_time(band)
    deck = gate_deck(header, netlist, vdd, start[0], band, vctrl, setting, stop)
    common.run_timed(deck, folder / "period", TIMEOUT)
    period = ring_period(common.read_waves(folder / "period", COLUMNS, stop), vdd)

    rises, falls, stop = schedule(period)
    deck = gate_deck(header, netlist, vdd, start[0], band, vctrl, setting, stop, rises,
                     falls)
    common.run_timed(deck, folder / "gate", TIMEOUT)
    waves = common.read_waves(folder / "gate", COLUMNS, stop)
    figures = band_figures(waves, vdd, rises, falls, stop, period)
    figures["ring_ghz"] = 1e-9 / period
    return figures


def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    began = time.monotonic()

    start = common.oscillator_start(header, netlist, folder / "settle")
    points = {"low": (min(common.BANDS), common.SPAN_LOW, SETTINGS["low"]),
              "top": (max(common.BANDS), vdd, SETTINGS["top"])}
    with ThreadPoolExecutor(max_workers=min(len(points), common.pool_size())) as pool:
        jobs = {name: pool.submit(run_band, header, netlist, folder / name, vdd, start, *point)
                for name, point in points.items()}
        results = {name: job.result() for name, job in jobs.items()}

    for name, figures in results.items():
        print(f"ring_{name}_ghz = {figures['ring_ghz']:.4f}")
        print(f"runt_pulses_{name} = {figures['runt_pulses']:d}")
        print(f"out_phases_{name} = {figures['out_phases']:d}")
        print(f"shortest_ring_phase_{name}_ps = {figures['shortest_ring_phase_ps']:.2f}")
        print(f"shortest_out_phase_{name}_ps = {figures['shortest_out_phase_ps']:.2f}")
        print(f"enable_phase_gap_{name}_pct = {100 * figures['enable_phase_gap']:.2f}")
        print(f"gate_delay_{name}_ps = {figures['gate_delay_ps']:.2f}")
        print(f"enable_margin_{name}_ps = {figures['enable_margin_ps']:.2f}")
    print(f"runt_pulses = {sum(figures['runt_pulses'] for figures in results.values()):d}")
    print(f"gate_delay_ps = {max(figures['gate_delay_ps'] for figures in results.values()):.2f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
