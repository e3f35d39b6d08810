#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py : divider pulses over ratio changes, top-band count
# ----------------------------------------------------------------------------
"""Ratio changes at stepped input phases, and the divider on the top band."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# The package comes first, as benches/ holds a script of the same name.
from model import divider, measure, ngspice  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
IN_PERIOD    = 1 / 3.75e9   # highest output of the PLL
EDGE         = 20e-12
ROUND        = (8, 15, 8, 9)  # the widest step and a step of one, both ways
# The held bits change on the retimer edge two edges after the one that
# samples n_req, so the 2/3 cells meet a new ratio at the same point of
# their count whatever the request's phase. The phase only sets where the
# request falls against the sampling edge, which follows a rising input
# edge by about the divider's delay (65 to 110 ps, under half a period),
# and two phases put it on either side.
PHASES       = 2            # request phases a round, in steps of IN_PERIOD / 2
FIRST_AT     = 0.3e-9       # first request, loads the chain's first ratio
P_LEAD       = 0.3e-9       # ratio bits change ahead of their request
ACK_GAP      = 0.5e-9       # from the latest possible acknowledge to the next request
SYNC_EDGES   = 3            # retimer edges from a request to its load, at most
TAIL         = 2            # whole periods after the last load
CHAIN_STEP   = "5p"         # 20 ps stalled at ss
TOP_BAND     = 15
TOP_RATIOS   = (15, 8)
# Once a ratio is loaded, the ring and divider repeat every divided period,
# so a miscount at the top band recurs in every period.
TOP_PERIODS  = 3
TOP_LOAD     = 3 * 15 + 2   # ring periods to load a ratio from any held value
TOP_MARGIN   = 1            # divided periods past TOP_PERIODS
TOP_SLOW     = 0.98         # least ring rate with the divider, of the oscillator bench's
SNAPSHOT_AT  = 0.4e-9
CLOCKED      = ("xring.ring", "xring.tap", "out", "clk_out", "xoutbuf.", "xdiv.", "div",
                "n_ack", "detector", "clock_root", "ack_load")
TIMEOUT      = 1800


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def driven(name, levels, supply):
    """A level through naiad_inv from a source with 20 ps edges.

    levels is [(time, bit)] at the inverter's output, so the source is the
    complement.
    """
    points = []
    previous = None
    for at, bit in levels:
        value = "0" if bit else "{vdd}"
        if previous is None:
            points.append(f"0 {value}")
        else:
            points += [f"{at:.6e} {previous}", f"{at + EDGE:.6e} {value}"]
        previous = value
    return [f"V{name} {name}_src 0 PWL({' '.join(points)})",
            f"X{name} {name}_src {name} {supply} 0 naiad_inv",
            f"Cw_{name}_src {name}_src 0 {{cwire}}",
            f"Cw_{name} {name} 0 {{cwire}}"]


def ratio_codes(schedule, supply):
    """p0 to p2 and n_req from [(request time, ratio)]."""
    lines = []
    for bit in range(3):
        levels = [(0, (schedule[0][1] - 8) >> bit & 1)]
        levels += [(at - P_LEAD, (ratio - 8) >> bit & 1) for at, ratio in schedule[1:]]
        lines += driven(f"p{bit}", levels, supply)
    lines += driven("n_req", [(0, 0)] + [(at, (index + 1) & 1)
                                         for index, (at, _) in enumerate(schedule)], supply)
    return lines


# ----------------------------------------------------------------------------
# Ratio changes at 3.75 GHz
# ----------------------------------------------------------------------------
def chain_schedule():
    """Requests [(time, ratio)] of PHASES rounds of ROUND, and the stop time.

    Change k (from 1) is requested at input phase (k - 1) // 4 of PHASES, so
    each of the four changes of a round meets every phase. Each request
    waits for the latest possible acknowledge of the one before.

    Note that this costs almost nothing over a request right after n_ack.
    n_ack toggles on a retimer edge, so such a request always meets the
    longest wait of three edges, and the ratio bits must still change after
    the acknowledge.
    """
    changes = len(ROUND) * PHASES
    ratios = [ROUND[index % len(ROUND)] for index in range(changes + 1)]
    schedule = [(FIRST_AT, ratios[0])]
    ready = FIRST_AT + SYNC_EDGES * 15 * IN_PERIOD + ACK_GAP
    for change in range(1, len(ratios)):
        phase = (change - 1) // len(ROUND)
        at = (math.ceil(ready / IN_PERIOD) + phase / PHASES) * IN_PERIOD
        schedule.append((at, ratios[change]))
        ready = at + SYNC_EDGES * ratios[change - 1] * IN_PERIOD + ACK_GAP
    stop = ready + (TAIL + 1) * ratios[-1] * IN_PERIOD
    return schedule, stop


def chain_deck(header, netlist, schedule, stop):
    lines = ["naiad_div ratio changes at stepped input phases",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'naiad_div.sp'}", "",
             "Vdiv   vdiv  0 {vdd}", "Vbench vb    0 {vdd}"]
    lines += common.clock_lines(IN_PERIOD, "fin", "vb", EDGE)
    lines += ratio_codes(schedule, "vb")
    lines += ["Xdiv fin p0 p1 p2 n_req n_ack div vdiv 0 naiad_div"]
    lines += common.div_loads("vb")
    lines += [
        "* The divider's nodes hold about 0.2 fC, far under the default chgtol,",
        "* and its dynamic nodes have no DC solution, so the run starts from zero.",
        ".option method=trap klu chgtol=1e-16",
    ]
    lines += ngspice.transient_control(["v(fin)", "v(div)", "v(n_ack)"], stop, CHAIN_STEP,
                                       uic=True)
    return "\n".join(lines) + "\n"


def acknowledged(acks, schedule):
    """Load times: the last acknowledge before the first change, then one a change."""
    times = [at for at, _ in schedule] + [np.inf]
    first = acks[(acks > times[0]) & (acks < times[1])]
    if first.size == 0:
        raise ngspice.SimulationError("n_ack never followed the first request")
    loads = [(float(first[-1]), schedule[0][1])]
    for index in range(1, len(schedule)):
        inside = acks[(acks > times[index]) & (acks < times[index + 1])]
        if inside.size != 1:
            raise ngspice.SimulationError(
                f"request {index} at {times[index] * 1e9:.3f} ns drew {inside.size} acknowledges")
        loads.append((float(inside[0]), schedule[index][1]))
    return loads


def chain_figures(waves, schedule, vdd):
    time = waves["time"]
    fin = measure.edge_times(time, waves["fin"], vdd / 2, "rise")
    rises = measure.edge_times(time, waves["div"], vdd / 2, "rise")
    falls = measure.edge_times(time, waves["div"], vdd / 2, "fall")
    acks = np.sort(np.concatenate([measure.edge_times(time, waves["ack"], vdd / 2, kind)
                                   for kind in ("rise", "fall")]))
    loads = acknowledged(acks, schedule)
    rises = rises[(rises > loads[0][0]) & (rises < fin[-1])]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    starts, widths, _ = divider.phases(rises, falls)
    steady = divider.steady_phases(rises, falls, loads)
    changes = [(at, schedule[index - 1][1], ratio)
               for index, (at, ratio) in enumerate(schedule) if index]
    return {
        "short": divider.short_pulses(starts, widths, changes, steady, schedule[0][1]),
        "errors": divider.ratio_errors(rises, fin, loads),
        "delay": divider.divider_delay(rises, fin),
        "shortest": min(min(value) for value in steady.values()),
        "narrowest": float(widths.min()),
        "steady": steady,
    }


# ----------------------------------------------------------------------------
# Top band
# ----------------------------------------------------------------------------
def top_schedule(rate):
    """Requests [(time, ratio)] of the top-band run, and its stop time.

    N = 15 is loaded first. N = 8 is requested so that its earliest possible
    acknowledge, two retimer edges later, still falls after the last counted
    period at N = 15.
    """
    first, second = TOP_RATIOS
    slow = TOP_SLOW * rate
    periods = TOP_PERIODS + TOP_MARGIN
    switch = FIRST_AT + (TOP_LOAD + (periods - 2) * first) / slow
    stop = switch + (TOP_LOAD + periods * second) / slow
    return [(FIRST_AT, first), (switch, second)], stop


def top_deck(header, cells, start, vdd, schedule, stop, step, snapshot=False):
    """Ring in the top band at vctrl = vdd into the whole divider and outbuf.

    start holds the node voltages for the .ic lines. snapshot gives the short
    run from zero volts whose final state starts the divider and ring.
    """
    lines = ["naiad_div on the ring's top band", f".include {header}", f".include {cells}",
             f".include {ROOT / 'spice' / 'naiad_ring.sp'}",
             f".include {ROOT / 'spice' / 'naiad_div.sp'}", ""]
    for line in common.top_lines(vdd):
        if line.startswith("Vctrl"):
            line = f"Vctrl vctrl 0 {vdd}"
        elif line.startswith("Vband"):
            bit = int(line[5])
            line = f"Vband{bit} band{bit} 0 {vdd if TOP_BAND >> bit & 1 else 0}"
        lines.append(line)
    lines += ["Vdrive vdrive 0 {vdd}",
              "Xoutbuf out clk_out vdd 0 naiad_outbuf",
              f"Cload   clk_out 0 {common.LOAD_CAP}",
              "Xdiv out p0 p1 p2 n_req n_ack div vdd 0 naiad_div"]
    lines += ratio_codes(schedule, "vdrive")
    lines += common.div_loads("vdrive")
    lines += [""] + common.ic_lines(start)
    if snapshot:
        lines += [common.ring_start_ic("xring", vdd),
                  "* The zero start kicks the bias cell's small pd_b node.",
                  ".option method=trap rshunt=1e10 chgtol=1e-18",
                  ".control",
                  f"tran 1p {stop:.4e} {stop - 10e-12:.4e} {step} uic",
                  "set filetype=ascii", "write snapshot.raw", "echo naiad_run_complete",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [
        "* The held nodes fix the operating point: the divider's dynamic nodes",
        "* have no DC solution of their own, and the 1 Gohm shunt alone failed",
        "* at ss.",
        ".option method=trap klu rshunt=1e10 chgtol=1e-16",
    ]
    lines += ngspice.transient_control(["v(out)", "v(div)", "v(n_ack)"], stop, step)
    return "\n".join(lines) + "\n"


def top_start(header, cells, folder, start, vdd, schedule, step):
    """Settled bias with a snapshot of the ring, divider and loads.

    The snapshot runs SNAPSHOT_AT from zero volts with the bias held at its
    settled values, as the whole PLL's start does.
    """
    deck = top_deck(header, cells, start, vdd, schedule, SNAPSHOT_AT, step, snapshot=True)
    ngspice.run(deck, Path(folder), name="snapshot")
    voltages, _ = ngspice.read_raw_final(Path(folder) / "snapshot.raw")
    clocked = {name: value for name, value in voltages.items() if name.startswith(CLOCKED)}
    if not any(name.startswith("xdiv.") for name in clocked):
        raise ngspice.SimulationError(f"{folder}: no divider node in the snapshot")
    return start | clocked


def top_figures(waves, schedule, vdd):
    """Count errors over TOP_PERIODS divided periods after each load, and the ring's rate."""
    time = waves["time"]
    ring = measure.edge_times(time, waves["ring"], vdd / 2, "rise")
    rises = measure.edge_times(time, waves["div"], vdd / 2, "rise")
    acks = np.sort(np.concatenate([measure.edge_times(time, waves["ack"], vdd / 2, kind)
                                   for kind in ("rise", "fall")]))
    loads = acknowledged(acks, schedule)
    errors = divider.band_count_errors(rises, ring, loads, TOP_PERIODS)
    after = rises[rises > loads[0][0]]
    if after.size < 2:
        raise ngspice.SimulationError(f"N = {schedule[0][1]}: no divided period after the load")
    window = ring[(ring >= after[0]) & (ring <= after[min(TOP_PERIODS, after.size - 1)])]
    frequency = (window.size - 1) / (window[-1] - window[0])
    return errors, frequency


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    begin = time.monotonic()
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # settled bias and the top band's rate with the oscillator bench's loads
    start = common.oscillator_start(header, netlist, folder / "settle")
    rate = common.run_points(header, netlist, folder / "rate", [(TOP_BAND, vdd)],
                          start)[(TOP_BAND, vdd)]
    # A limit of 25 points a ring period stopped the top-band run at tt with
    # "timestep too small" (doc/notes, divider bench over its CPU budget).
    step = f"{min(5e-12, 1 / (50 * rate)) * 1e12:.2f}p"

    jobs = {}
    schedule, stop = top_schedule(rate)
    held = top_start(header, netlist, folder / "top" / "snapshot", start[0], vdd, schedule,
                     step)
    jobs["top"] = (top_deck(header, netlist, held, vdd, schedule, stop, step), stop,
                   ["ring", "div", "ack"], schedule)
    schedule, stop = chain_schedule()
    jobs["chain"] = (chain_deck(header, netlist, schedule, stop), stop,
                     ["fin", "div", "ack"], schedule)

    results, costs, failed = {}, {}, []
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        futures = {name: pool.submit(common.run_timed, deck, folder / name, TIMEOUT)
                   for name, (deck, *_) in jobs.items()}
        for name, future in futures.items():
            try:
                costs[name] = future.result()
                results[name] = common.read_waves(folder / name, jobs[name][2], jobs[name][1])
            except ngspice.SimulationError as error:
                print(f"divider.py: {name} run failed: {error}", file=sys.stderr)
                failed.append(name)
    if failed:
        raise ngspice.SimulationError(f"runs failed: {', '.join(failed)}")

    # ratio changes
    figures = chain_figures(results["chain"], jobs["chain"][3], vdd)
    for ratio, (high, low) in sorted(figures["steady"].items()):
        print(f"steady_high_n{ratio}_ps = {high * 1e12:.2f}")
        print(f"steady_low_n{ratio}_ps = {low * 1e12:.2f}")
    print(f"short_pulses = {figures['short']}")
    print(f"ratio_errors = {figures['errors']}")
    print(f"shortest_steady_phase_ps = {figures['shortest'] * 1e12:.2f}")
    print(f"narrowest_phase_ps = {figures['narrowest'] * 1e12:.2f}")
    print(f"delay_ps = {figures['delay'] * 1e12:.2f}")

    # top band
    wrong, frequency = top_figures(results["top"], jobs["top"][3], vdd)
    for ratio, count in zip(TOP_RATIOS, wrong):
        print(f"top_band_errors_n{ratio} = {count}")
    print(f"top_band_ghz = {frequency / 1e9:.4f}")
    print(f"top_band_count_errors = {sum(wrong)}")

    for name, (seconds, points) in costs.items():
        print(f"{name}_analysis_s = {seconds:.0f}")
        print(f"{name}_points = {points}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - begin:.0f}")
    return 1 if figures["errors"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"divider.py: {error}", file=sys.stderr)
        sys.exit(1)
