#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py : closed-loop runs of the PLL at one corner
# ----------------------------------------------------------------------------
"""Settling run, transistor runs started in lock, and the whole transistor run.

The settling run has the detector, pump, filter and bias on transistors and
a phase integrator for the oscillator and divider, fitted to this bench's
own runs of them. The transistor runs are the whole naiad_pll for ten
reference cycles from lock, the reference 20 ps early and 20 ps late.
"""

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from model import bands, loop as phase_model, measure, ngspice  # noqa: E402
from model.cycles import settled_from, window_means  # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
REF_PERIOD    = 4e-9
RATIO         = 15
TARGET_HZ     = RATIO / REF_PERIOD
PHASE_STEP    = 250e-12     # settling run, divided clock ahead
SIGN_STEP     = 20e-12      # transistor runs, reference early and late
SIGN_CYCLES   = 10
MODEL_CODES   = (1, 4)      # pump curves for the model, narrow and fast gear
MODEL_POINTS  = 8
FAST_CYCLES   = 64
FAST_CODE     = 4
NARROW_CODE   = 1
LOAD          = "20f"
EDGE          = 20e-12
WINDOW        = 25e-12
FINAL_CYCLES  = 32
REQUEST_AT    = 0.5e-9      # n_req toggles
PILOT_STOP    = 23e-9
CLEAR_AFTER   = 0.8e-9      # clearing reference edge after a divided edge
GEAR_AFTER    = 1.2e-9      # pump enabled after a divided edge
STANDIN_FIRST = 2e-9        # first divided edge of the settling run
PILOT_TOL     = 5e-4        # relative frequency error that asks for a new preset
PILOT_RUNS    = 3
PRESET_TOL    = 0.5e-3        # V, half the required 1 mV
CURVE_GAP     = 5e-3          # V, curve points nearer a measured one are skipped
FINE_STEP     = "1p"          # second step limit at the preset, for the step offset
# Settling run, (step limit, options) in turn, the next after a stall. With
# chgtol 1e-16 and trtol 1 a 10 ps run follows a 5 ps one within 0.1 ps a
# cycle, where the default options at 5 ps drift several ps from a 2 ps run
# (doc/notes, settling run not converged in its time step). At ff the
# default options stopped at 58 and 110 ns at 4 ps and ran through at 3 ps.
# The 10 ps run also stalls at some fits of the stand-in and not at others:
# at ff, with the stand-in fitted to the divider edge run, it stalled at
# 11.2 ns, where 9 and 7 ps ran through their 700 ns and agreed within
# 0.07 ps in every cycle. signoff voids a run whose command printed an
# ngspice error, so in sign-off the first setting must run; the later ones
# give a run outside sign-off its figures and say which setting to take.
# At tt and ss the run takes 12 ps, because at 1.2 us the 10 ps run at ss
# passed the bench's 30 minutes in a loaded CI run. On the same decks 12 ps
# read within 0.03 ps of 10 ps and 8 ps at tt and of 10 ps at ss, with 11 %
# fewer time points (doc/notes, settling run stopped before it had settled).
TIGHT         = "chgtol=1e-16 trtol=1"
SETTLING_RUNS = {"ff": (("9p", TIGHT), ("7p", TIGHT), ("5p", TIGHT), ("3p", ""))}
DEFAULT_SETTLING_RUNS = (("12p", TIGHT), ("10p", TIGHT), ("7p", TIGHT), ("5p", TIGHT),
                         ("5p", ""))
# Settling run's stop, from the model's own settling run to MODEL_HORIZON:
# the first time from which the drift of its last two 32-cycle means stays
# within a quarter of the 0.5 ps row to the end, plus two windows, so that
# the transistor run's last two windows both lie where the model has
# settled. The model's drift reads higher than the transistor run's at the
# same stop (design review R56), so the rule errs long.
SETTLE_TOLERANCE = 0.125e-12
MODEL_HORIZON    = 4e-6
STOP_GRID        = 10e-9
# Longest stop by process, where the bench would pass its 30 minutes on the
# slowest machine recorded, which took 2.6 times the CPU of the review's
# machine. There (CI run of 64fa7cf) the bench took 1284 / 1591 / 1339 s of
# wall time at tt / ss / ff, and its settling run 1140 / 1413 / 1128 CPU-s
# for stops of 900 / 1200 / 700 ns at 12 / 12 / 9 ps, or 1.267 / 1.178 /
# 1.611 s a ns, so the rest of its chain took 144 / 178 / 211 s and the
# settling run may take 1656 / 1622 / 1589 s. Side by side on one machine,
# on this bench's settling decks, one run at the head's limit took 0.529 /
# 0.504 / 0.644 s a ns (to 1220 / 1500 / 1150 ns), so the slowest machine
# takes 2.39 / 2.34 / 2.50 times as long. The split run's head to 291 ns
# took 165 / 144 s and its tail 0.487 / 0.407 s a ns at tt / ss (16 and
# 24 ps), so the settling run meets its share at the stops below.
SETTLING_CAPS = {"tt": 1370e-9, "ss": 1640e-9, "ff": 980e-9}
# The narrow gear's tail restarts from the head's state TAIL_CYCLES
# reference cycles after the first, in the low half of the reference, at a
# longer step limit, and falls back to the head's settings after a stall.
# On the same decks a tail at 24 ps at ss read the settled error within
# 0.006 ps of one run at 12 ps, and every cycle within 0.06 ps. At tt the
# tail takes 16 ps: on the ring with junction areas a tail at 20 ps stalled
# 190 ns in on ref_bar, while 14, 16 and 18 ps ran through and read within
# 0.01 ps of 12 ps (doc/notes, settling tail stalled at tt). At ff tails at
# 24, 20 and 16 ps stalled on a divided falling edge, so ff runs whole at 9 ps.
TAIL_CYCLES   = 72
TAIL_RUNS     = {"tt": ("16p", TIGHT), "ss": ("24p", TIGHT)}
STANDIN = ROOT / "benches" / "standins" / "naiad_osc_div.sp"
STANDIN_DRIVEN = ("xosc.phase", "xosc.centre", "div_clk")
SETTLED = ("xbias.", "xcp.", "xlpf.", "xvi.", "xring.", "ibias_", "itune", "vmid", "vctrl")
QUIET_FLOATING = ("xpll.div_clk", "xpll.gated", "xpll.clk_out", "xpll.n_ack",
                  "xpll.clock_root")
CLOCKED = ("xpll.xring.", "xpll.xdiv.", "xpll.xgate.", "xpll.xout.", "xpll.xpfd.",
           "xpll.ring_out", "xpll.div_clk", "xpll.gated", "xpll.clk_out", "xpll.n_ack",
           "xpll.clock_root", "xpll.up", "xpll.dn")
MIRRORS = ("xpll.xring.nbias", "xpll.xring.ibias", "xpll.xring.bank")
GATE_FILTERS = ("xpll.xvi.floor", "xpll.xvi.offset", "xpll.xring.floor")
SETTLING_FILTERS = tuple(name.removeprefix("xpll.") for name in GATE_FILTERS)
SNAPSHOT_AT   = 0.4e-9
PROBE_AT      = 1e-9
RESTART_AFTER = 0.3e-9      # transistor runs start this long after a pilot's divided edge
VECTORS = ["v(ref_clk)", "v(div_clk)", "v(xpll.vctrl)", "v(xpll.xlpf.series)", "i(vdd)",
           "v(xpll.ring_out)", "v(n_ack)", "v(ref_probe)"]
COLUMNS = ["ref", "div", "vctrl", "series", "supply", "ring", "ack", "probe"]
EDGE_VECTORS = ["v(div)", "v(ring_out)", "v(n_ack)", "v(ref_probe)"]
EDGE_COLUMNS = ["div", "ring", "ack", "probe"]
SETTLING_VECTORS = ["v(ref_clk)", "v(div_clk)", "v(vctrl)", "i(vdd)"]
# whole run's slow nodes: the floor and offset gate filters, bias and tuning
SLOW_VECTORS = ["v(xpll.xring.floor)", "v(xpll.ibias_ring)", "v(xpll.xvi.floor)",
                "v(xpll.ibias_vi)", "v(xpll.xvi.offset)", "v(xpll.xvi.pd_b)", "v(xpll.itune)",
                "v(xpll.xring.nbias)", "v(xpll.vmid)", "v(xpll.ibias_cp)",
                "v(xpll.xring.bypass)", "v(xpll.xvi.bypass)", "v(xpll.xvi.tune_gate)",
                "v(xpll.xcp.reference)", "v(xpll.xbias.half)", "v(xpll.xbias.core_pgate)"]
SETTLING_COLUMNS = ["ref", "div", "vctrl", "supply"]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def pulses(name, edges):
    """A clock from its rising edges, high for half a reference period.

    Times are written to the femtosecond, because at seven digits the edges
    past 1 us fell on a 1 ps grid and moved the reference's phase by up to
    0.5 ps.
    """
    if not edges:
        return f"V{name} {name} 0 0\n"
    points = ["0 0"]
    for edge in edges:
        start = edge - EDGE / 2
        points += [f"{start:.9e} 0", f"{start + EDGE:.9e} {{vdd}}",
                   f"{start + REF_PERIOD / 2:.9e} {{vdd}}",
                   f"{start + REF_PERIOD / 2 + EDGE:.9e} 0"]
    return f"V{name} {name} 0 PWL({' '.join(points)})\n"


def reference(edges, probe=(PROBE_AT,)):
    """ref_clk through two of the project's inverters, and a probe chain.

    The probe chain is driven alike and loaded like ref_clk, and its edge in
    the pilot gives the drivers' delay. probe lists its edges.
    """
    return (pulses("ref", edges)
            + "Xref1 ref ref_bar vdrive 0 naiad_inv\n"
            + "Xref2 ref_bar ref_clk vdrive 0 naiad_inv\n"
            + pulses("probe", list(probe))
            + "Xprobe1 probe probe_bar vdrive 0 naiad_inv\n"
            + "Xprobe2 probe_bar ref_probe vdrive 0 naiad_inv\n"
            + "Xprobe3 ref_probe probe_load vdd 0 naiad_inv\n"
            + "Cw_ref_bar ref_bar 0 {cwire}\n"
            + "Cw_probe_bar probe_bar 0 {cwire}\n"
            + "Cw_ref_probe ref_probe 0 {cwire}\n"
            + "Cw_probe_load probe_load 0 {cwire}\n")


def settling_cap():
    """Longest stop of the settling run at this process; the shortest where it is not listed."""
    return SETTLING_CAPS.get(os.environ.get("SIGNOFF_PROCESS", ""), min(SETTLING_CAPS.values()))


def settling_plan(times, errors, cap):
    """Stop of the settling run from the model's run from the same start.

    Returns the stop, the time from which the model has settled (None if it
    has not by the end of its run) and whether the stop was capped.
    """
    cap = float(cap)
    if not cap > 0:
        raise ValueError("the stop's cap must be positive")
    if np.asarray(times, dtype=float)[-1] < cap:
        raise ValueError("the model's run ends before the cap")
    settled = settled_from(times, errors, SETTLE_TOLERANCE, FINAL_CYCLES)
    if settled is None:
        return cap, None, True
    stop = settled + 2 * FINAL_CYCLES * REF_PERIOD
    stop = STOP_GRID * np.ceil(stop / STOP_GRID - 1e-6)
    if stop > cap:
        return cap, settled, True
    return float(stop), settled, False


def settling_runs():
    """Settings of the settling run, in turn after a stall, and its tail's first setting.

    The tail's setting is None where the run is not split.
    """
    process = os.environ.get("SIGNOFF_PROCESS", "")
    return SETTLING_RUNS.get(process, DEFAULT_SETTLING_RUNS), TAIL_RUNS.get(process)


def gear_levels(schedule, index):
    return [(at, (code >> index) & 1) for at, code in schedule]


# ----------------------------------------------------------------------------
# Whole transistor deck
# ----------------------------------------------------------------------------
def transistor_cells(netlist, folder):
    text = Path(netlist).read_text()
    for cell in ("naiad_cp", "naiad_ring", "naiad_div", "naiad_clkgate", "naiad_pll"):
        text += (ROOT / "spice" / f"{cell}.sp").read_text()
    path = Path(folder) / "pll_cells.sp"
    path.write_text(text)
    return path


def quiet_cells(netlist, folder):
    text = Path(netlist).read_text() + (ROOT / "spice" / "naiad_cp.sp").read_text()
    text += common.ring_mirrors((ROOT / "spice" / "naiad_ring.sp").read_text())
    text += common.quiet_pll((ROOT / "spice" / "naiad_pll.sp").read_text())
    path = Path(folder) / "quiet_cells.sp"
    path.write_text(text)
    return path


def pll_top(band, gears, edges, quiet=False, restart=False):
    """Codes, reference and the PLL with its tile clock load.

    gears is [(time, code)], edges the reference's rising edges. quiet
    leaves the reference out and holds the codes from ideal sources.
    restart holds n_req high and the probe low, for a deck that starts from
    a pilot's state.
    """
    ratio = RATIO - 8
    lines = ["Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}"]
    if quiet:
        lines.append("Vref_clk ref_clk 0 0")
    else:
        lines.append(reference(edges, probe=() if restart else (PROBE_AT,)))
    for index in range(3):
        lines.append(common.driven(f"p{index}", [(0, (ratio >> index) & 1)], quiet))
    for index in range(4):
        lines.append(common.driven(f"band{index}", [(0, (band >> index) & 1)], quiet))
    lines.append(common.driven("n_req", [(0, 1)] if restart else [(0, 0), (REQUEST_AT, 1)],
                               quiet))
    lines.append(common.driven("preset_en", [(0, 0)], quiet))
    lines.append(common.driven("pd", [(0, 0)], quiet))
    lines.append(common.driven("clk_en", [(0, 1)], quiet))
    for index in range(3):
        lines.append(common.driven(f"gear{index}", gear_levels(gears, index), quiet))
    lines += [
        "Xpll ref_clk p0 p1 p2 n_req n_ack gear0 gear1 gear2 band0 band1 band2 band3",
        "+ preset_en pd clk_en clk_out div_clk vdd 0 naiad_pll",
        f"Cload clk_out 0 {LOAD}",
        "Xack n_ack ack_load vdd 0 naiad_inv",
        "Cw_ack_load ack_load 0 {cwire}",
    ]
    return lines


def pll_start(header, netlist, cells, folder, band, vctrl, code, vdd):
    """Start of the whole PLL at gear `code`: node voltages for .ic statements.

    The bias, pump, filter and V-to-I come from their settled operating
    point. The detector, ring, divider and output buffer come from a
    snapshot of the whole deck run briefly from that point with uic: with
    the divider free the operating point did not converge at ss, and with
    the detector's latches free the ff run stopped at 0.14 ns.

    The floor and offset gate filters (2 us at tt) are left to the run's own
    operating point. Held from the settle and the snapshot, they started
    0.1 to 0.3 mV from their DC values at tt and moved the ring's frequency
    through the whole 700 ns run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = pll_top(band, [(0, code)], [], quiet=True)
    top += [f"Vhold xpll.vctrl 0 {vctrl:.6f}", f".ic v(xpll.xlpf.series)={vctrl:.6f}"]
    nodes, _ = common.operating_point(header, quiet_cells(netlist, folder), top, folder,
                                      ("xpll.",), QUIET_FLOATING)

    # snapshot of the clocked blocks, codes held, n_req low
    lines = ["naiad-step whole PLL snapshot", f".include {header}", f".include {cells}"]
    lines += pll_top(band, [(0, code)], [], quiet=True)
    lines += common.ic_lines(nodes) + pfd_ring_ic(vdd)
    # The uic start kicks the bias cell's small pd_b node, which stalled the
    # step at ff under the default chgtol.
    lines += [".option method=trap rshunt=1e10 chgtol=1e-18", ".control",
              f"tran 1p {SNAPSHOT_AT:.4e} {SNAPSHOT_AT - 10e-12:.4e} {common.steps()[0]} uic",
              "set filetype=ascii", "write snapshot.raw", "echo naiad_run_complete",
              ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder / "snapshot")
    snapshot, _ = ngspice.read_raw_final(folder / "snapshot" / "snapshot.raw")
    clocked = {name: value for name, value in snapshot.items()
               if name.startswith(CLOCKED) and not name.startswith(MIRRORS)}
    if not any(name.startswith("xpll.xdiv.") for name in clocked):
        raise ngspice.SimulationError(f"{folder}: no divider node in the snapshot")
    return held_start(nodes | clocked)


def held_start(nodes):
    """The nodes that a run of the whole PLL holds, the gate filters left out."""
    return {name: value for name, value in nodes.items() if name not in GATE_FILTERS}


def pfd_ring_ic(vdd):
    """Detector in reset, ring nodes alternating so the ring starts at once."""
    return [".ic v(xpll.xpfd.up_pre)={vdd} v(xpll.xpfd.dn_pre)={vdd}",
            common.ring_start_ic("xpll.xring", vdd)]


def driven_nodes(top):
    """Nodes that the deck's voltage sources drive, lower case."""
    return {line.split()[1].lower() for line in "\n".join(top).splitlines()
            if line[:1] in ("V", "v")}


def pll_deck(header, cells, band, start, vdd, gears, edges, stop, restart=False, state=False):
    """The whole PLL from a settled start; restart starts from a pilot's state.

    state also writes every node of the run to state.raw (binary), from
    which the transistor runs start.
    """
    lines = ["naiad-step whole PLL", f".include {header}", f".include {cells}", ""]
    top = pll_top(band, gears, edges, restart=restart)
    lines += top
    if restart:
        driven = driven_nodes(top)
        start = {name: value for name, value in start.items() if name not in driven}
        lines += ["", "* every node from the pilot's state"]
    else:
        lines += ["", "* settled bias and pump, snapshot of the clocked blocks"]
    lines += common.ic_lines(start)
    lines += [
        "* The operating point is found with the .ic nodes held; the shunt",
        "* gives the floating nodes a path at DC.",
        ".option method=trap rshunt=1e10",
    ]
    control = ngspice.transient_control(VECTORS, stop, common.steps()[0])
    lines += with_state(control) if state else control
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Preset search
# ----------------------------------------------------------------------------
def find_preset(header, netlist, folder, ratio, start, vmid):
    """Band and control voltage that give ratio times the reference, vctrl
    within 1 mV.

    The band is the one that the band search takes, by its own rule on
    every band's count at vmid, counted at ratio. Returns the band, the
    control voltage, every (vctrl, frequency) measured in that band and
    every band's frequency at vmid.
    """
    folder = Path(folder)
    target_hz = ratio / REF_PERIOD
    centre = common.band_centres(header, netlist, folder / "centre", start, vmid)
    band = bands.choose_band(bands.table_counts(centre, ratio), ratio, ratio)
    if band is None:
        raise ValueError(f"no band within half a span of N = {ratio}")

    # The curve's points all come from the point deck, as the stand-in is
    # fitted to it, so vmid is measured again there.
    measured = common.run_split(header, netlist, folder / "edges",
                                [(band, common.SPAN_LOW), (band, vmid), (band, common.SPAN_HIGH)],
                                start)
    curve = {vctrl: freq for (_, vctrl), freq in measured.items()}
    if not curve[common.SPAN_LOW] <= target_hz <= curve[common.SPAN_HIGH]:
        raise ngspice.SimulationError(
            f"band {band} spans {curve[common.SPAN_LOW] / 1e9:.4f} to "
            f"{curve[common.SPAN_HIGH] / 1e9:.4f} GHz, "
            f"not {target_hz / 1e9:.4f} GHz")

    # Illinois false position on ln f, which is nearly linear in vctrl
    low, high = common.SPAN_LOW, common.SPAN_HIGH
    error_low = np.log(curve[low] / target_hz)
    error_high = np.log(curve[high] / target_hz)
    vctrl, side = None, 0
    for trial in range(12):
        guess = low - error_low * (high - low) / (error_high - error_low)
        if vctrl is not None and abs(guess - vctrl) < PRESET_TOL / 2:
            return band, round(float(guess), 4), curve, centre
        vctrl = round(float(guess), 5)
        freq = common.run_points(header, netlist, folder / f"trial{trial}", [(band, vctrl)],
                                 start)[(band, vctrl)]
        curve[vctrl] = freq
        error = np.log(freq / target_hz)
        if abs(error) < 1e-4:
            return band, round(vctrl, 4), curve, centre
        if error > 0:
            high, error_high = vctrl, error
            if side == 1:
                error_low /= 2
            side = 1
        else:
            low, error_low = vctrl, error
            if side == -1:
                error_high /= 2
            side = -1
        if high - low < PRESET_TOL:
            return band, round(vctrl, 4), curve, centre
    raise ngspice.SimulationError(f"preset search for {target_hz:g} Hz did not converge")


def curve_points(wanted, measured):
    """Points of the fit curve still to run, those near a measured one left out."""
    points = []
    for value in sorted(wanted):
        if all(abs(value - other) >= CURVE_GAP for other in list(measured) + points):
            points.append(value)
    return points


def picoseconds(step):
    if not step.endswith("p"):
        raise ValueError(f"step limit {step!r} is not in ps")
    return float(step[:-1])


def step_offset(coarse_hz, fine_hz, coarse, fine, target):
    """ln of the ring's frequency at step limit `target` over that at `coarse`.

    The trapezoidal ring runs slow by a share that grows as the square of the
    step limit (0.03, 0.08 and 0.25 % at 2, 3 and 5 ps against 1 ps, tt), so
    two runs at the coarse and fine limits give the whole PLL's frequency at
    its own limit before its pilot is run.
    """
    coarse, fine, target = picoseconds(coarse), picoseconds(fine), picoseconds(target)
    if not coarse > fine > 0 or coarse_hz <= 0 or fine_hz <= 0:
        raise ValueError("the step offset needs a coarse and a finer run")
    slow = (1 - coarse_hz / fine_hz) / (coarse ** 2 - fine ** 2 * coarse_hz / fine_hz)
    return float(np.log((1 - slow * target ** 2) / (1 - slow * coarse ** 2)))


# ----------------------------------------------------------------------------
# Pilot: ratio load and divided edges without a reference
# ----------------------------------------------------------------------------
def pilot_figures(waves, vdd, run="pilot"):
    """Acknowledge, divided edges after it, ratio check and the divider's edge.

    Only an acknowledge after the request counts: the divider edge run
    starts from zero volts, and its n_ack rises with the supply.
    """
    time_axis = waves["time"]
    acks = measure.edge_times(time_axis, waves["ack"], vdd / 2, "rise")
    acks = acks[acks > REQUEST_AT]
    if acks.size == 0:
        raise ngspice.SimulationError(f"{run}: n_ack never followed n_req")
    div = measure.edge_times(time_axis, waves["div"], vdd / 2, "rise")
    ring = measure.edge_times(time_axis, waves["ring"], vdd / 2, "rise")
    after = div[div > acks[0]]
    if after.size < 3:
        raise ngspice.SimulationError(f"{run}: {after.size} divided edges after n_ack")
    errors = measure.count_errors(after, ring, RATIO, after[0], after.size - 1)
    if errors:
        raise ngspice.SimulationError(
            f"{run}: {errors} of {after.size - 1} divided periods after n_ack "
            f"without {RATIO} ring periods")

    # divider delay from the ring edge before each divided edge
    delays = [edge - ring[ring < edge][-1] for edge in after]
    falls = measure.edge_times(time_axis, waves["div"], vdd / 2, "fall")
    highs = [falls[falls > edge][0] - edge for edge in after[:-1]]
    periods = np.diff(after)
    probe = measure.edge_times(time_axis, waves["probe"], vdd / 2, "rise")
    if probe.size != 1:
        raise ngspice.SimulationError(f"{run}: no single edge on the reference probe")
    return {
        "ack": float(acks[0]),
        "edges": after,
        "frequency": RATIO / float(np.mean(periods[1:] if periods.size > 1 else periods)),
        "delay": float(np.median(delays)),
        "duty": float(np.median(highs) / REF_PERIOD),
        "rise": measure.transition_time(time_axis, waves["div"], 0.1 * vdd, 0.9 * vdd, "rise"),
        "fall": measure.transition_time(time_axis, waves["div"], 0.1 * vdd, 0.9 * vdd, "fall"),
        "driver": float(probe[0] - PROBE_AT),
    }


# ----------------------------------------------------------------------------
# Divider edge: the stand-in's divided clock, run beside the preset
# ----------------------------------------------------------------------------
def edge_deck(header, cells, step):
    """The divider from a clock at TARGET_HZ into the PLL's div_clk loads.

    It loads N = 15 through n_req and n_ack as the pilot does, and gives
    the divided clock's edges and duty and the reference drivers' delay
    that the settling run's stand-in takes, so the settling run need not
    wait for the pilot. div_clk drives naiad_pfd and the logic's clock
    root, and the reference stays low, so the detector holds its down
    state after the first divided edge as in the pilot.
    """
    period = 1 / TARGET_HZ
    ratio = RATIO - 8
    lines = ["naiad-step divider edge", f".include {header}", f".include {cells}", "",
             "Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}",
             "* the ring's output from a clock through two of the project's inverters"]
    lines += common.clock_lines(period, "ring_out", "vdrive", EDGE)
    lines += ["* the reference drivers' probe chain, as in the pilot", reference([])]
    for index in range(3):
        lines.append(common.driven(f"p{index}", [(0, (ratio >> index) & 1)]))
    lines.append(common.driven("n_req", [(0, 0), (REQUEST_AT, 1)]))
    lines.append(common.driven("preset_en", [(0, 0)]))
    lines += [
        "Xdiv        ring_out p0 p1 p2 n_req n_ack div vdd 0 naiad_div",
        "Xpfd        ref_clk div preset_en up upb dn dnb vdd 0 naiad_pfd",
        "Xclock_root div clock_root vdd 0 naiad_inv",
        "Xack_load   n_ack ack_load vdd 0 naiad_inv",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("p0", "p1", "p2", "n_req", "ref_clk", "preset_en", "div", "n_ack",
                          "up", "upb", "dn", "dnb", "clock_root", "ack_load")]
    lines += [
        "* The divider's dynamic nodes have no DC solution, so the run starts",
        "* from zero, as the divider bench's do, with the detector idle as in",
        "* the pilot.",
        ".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd}",
        ".option method=trap klu chgtol=1e-16",
    ]
    lines += ngspice.transient_control(EDGE_VECTORS, PILOT_STOP, step, uic=True)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Settling run: transistor detector, pump, filter and bias
# ----------------------------------------------------------------------------
def settling_cells(netlist, folder):
    text = Path(netlist).read_text() + (ROOT / "spice" / "naiad_cp.sp").read_text()
    text += common.ring_mirrors((ROOT / "spice" / "naiad_ring.sp").read_text())
    text += STANDIN.read_text()
    path = Path(folder) / "settling_cells.sp"
    path.write_text(text)
    return path


def settling_top(band, gears, edges, osc, restart=False):
    """The settling run's deck; without osc, its quiet copy for the operating point.

    restart leaves the probe's pulse out, for a deck that starts from an
    earlier run's state.
    """
    quiet = not osc
    lines = ["Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}"]
    # The probe chain stays in, although only the pilot reads it: without it
    # the settling run at ff stopped at 58 ns with a time step too small.
    if quiet:
        lines.append("Vref_clk ref_clk 0 0")
    else:
        lines.append(reference(edges, probe=() if restart else (PROBE_AT,)))
    lines.append(common.driven("preset_en", [(0, 0)], quiet))
    lines.append(common.driven("pd", [(0, 0)], quiet))
    for index in range(3):
        lines.append(common.driven(f"gear{index}", gear_levels(gears, index), quiet))
    bands = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(4))
    lines += [
        "Xbias  ibias_cp ibias_vi ibias_ring vmid pd vdd 0 naiad_bias",
        "Xcp    up upb dn dnb gear0 gear1 gear2 vctrl ibias_cp vdd 0 naiad_cp",
        "Xlpf   vctrl preset_en vmid vdd 0 naiad_lpf",
        "* the filter's next stage, loaded by the ring's mirrors",
        "* The band pins are tied, since they reach only the stages that the",
        "* mirrors leave out.",
        "Xvi    vctrl itune ibias_vi pd vdd 0 naiad_vi",
        f"Xring  {bands} itune ibias_ring pd ring_out vdd 0 naiad_ring_bias",
        "Xlogic div_clk logic_clk vdd 0 naiad_inv",
    ]
    if osc:
        lines += ["Xpfd   ref_clk div_clk preset_en up upb dn dnb vdd 0 naiad_pfd",
                  "Xosc   vctrl div_clk vdd 0 naiad_osc_div"]
    else:
        lines += ["Vidle_up up 0 0", "Vidle_upb upb 0 {vdd}",
                  "Vidle_dn dn 0 0", "Vidle_dnb dnb 0 {vdd}", "Vidle_div div_clk 0 0"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("ibias_cp", "ibias_vi", "ibias_ring", "vmid", "up", "upb", "dn",
                          "dnb", "vctrl", "itune", "ring_out", "div_clk", "logic_clk",
                          "ref_clk")]
    return lines


def standin_lines(curve, edge, scale, shift=0.0):
    """The fitted oscillator and divider: .func and params.

    curve is the preset band's, scale the step offset's ratio, and edge the
    divider edge run's figures. shift is the time of an earlier run at which
    this one starts, so the divided clock keeps its phase.
    """
    points = sorted(curve.items())
    table = ", ".join(f"{vctrl:.5f}, {freq * scale:.6e}" for vctrl, freq in points)
    period = REF_PERIOD
    # 10 to 90 % of 0.5(1 + tanh(x/w)) spans 2.197 w, here in divided cycles
    rise = edge["rise"] / (2.197 * period)
    fall = edge["fall"] / (2.197 * period)
    phase0 = (1 - STANDIN_FIRST / period + shift / period) % 1
    return [
        f".func fosc(v) {{pwl(v, {table})}}",
        f".param ndiv={RATIO} fref={1 / REF_PERIOD:.6e} duty={edge['duty']:.5f}",
        f".param rise_width={rise:.6e} fall_width={fall:.6e}",
        f".param phase0={phase0:.9f}",
    ]


def with_state(control):
    """A control section that also writes every node of the run to state.raw."""
    control = list(control)
    control.insert(1, "save all")
    at = control.index("rusage all")
    control[at:at] = ["set filetype=binary", "write state.raw"]
    return control


def settling_deck(header, cells, start, curve, edge, scale, gears, edges, stop, step,
                  options="", band=0, restart=None, state=False):
    """The settling run from its start, or from an earlier run's state.

    restart is the time of that earlier run at which this one starts, with
    start its node voltages there; gears and edges are then given in this
    run's time. state writes every node to state.raw at the end.
    """
    lines = ["naiad-step settling run", f".include {header}", f".include {cells}", ""]
    lines += standin_lines(curve, edge, scale, restart or 0.0)
    top = settling_top(band, gears, edges, osc=True, restart=restart is not None)
    lines += top
    if restart is None:
        lines += common.ic_lines(start)
        lines.append(".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd} v(xosc.excess)=0")
    else:
        driven = driven_nodes(top) | set(STANDIN_DRIVEN)
        lines += ["", "* every node from the earlier run's state"]
        lines += common.ic_lines({name: value for name, value in start.items()
                                  if name.lower() not in driven})
    lines.append(f".option method=trap rshunt=1e10 {options}".rstrip())
    control = ngspice.transient_control(SETTLING_VECTORS, stop, step)
    lines += with_state(control) if state else control
    return "\n".join(lines) + "\n"


def settling_start(header, cells, folder, band, vctrl, code):
    """Bias, pump, filter, V-to-I and the ring's mirrors settled at vctrl.

    The gate filters are left to the run's own operating point, as in the
    whole PLL's start.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = settling_top(band, [(0, code)], [], osc=False)
    top += [f"Vhold vctrl 0 {vctrl:.6f}", f".ic v(xlpf.series)={vctrl:.6f}"]
    nodes, _ = common.operating_point(header, cells, top, folder, SETTLED)
    return {name: value for name, value in nodes.items() if name not in SETTLING_FILTERS}


def shifted(gears, edges, at):
    """Gear schedule and reference edges of a run that starts at time `at`."""
    codes = [code for time, code in gears if time <= at]
    if not codes:
        raise ValueError("the gear schedule must start at time 0")
    later = [(time - at, code) for time, code in gears if time > at]
    return [(0, codes[-1])] + later, [edge - at for edge in edges if edge > at]


def joined(head, tail, at):
    """Waves of a run and of the run restarted from its state at `at`, as one record."""
    if set(head) != set(tail):
        raise ValueError("the two runs hold different columns")
    keep = tail["time"] > 0
    return {name: np.concatenate([head[name], tail[name][keep] + (at if name == "time" else 0)])
            for name in head}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def lock_figures(waves, vdd, skip=0):
    """Locked cycles, static error and the decay of the step from its start.

    skip drops the first reference edges, such as the whole run's clearing
    edge, which comes while the pump is off.
    """
    ref = measure.edge_times(waves["time"], waves["ref"], vdd / 2, "rise")[skip:]
    div = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    cycle_times, errors = measure.phase_errors(ref, div, REF_PERIOD)
    peak = cycle_times[np.argmax(np.abs(errors))]
    return {
        "locked_cycles": measure.locked_cycles(errors, WINDOW),
        "static_phase_error_ps": measure.static_phase_error(errors, FINAL_CYCLES) * 1e12,
        "static_phase_drift_ps": measure.static_phase_drift(errors, FINAL_CYCLES) * 1e12,
        "decay_tau_ns": measure.decay_constant(cycle_times, errors, peak) * 1e9,
        "first_error_ps": errors[0] * 1e12,
    }, cycle_times, errors


def transistor_figures(waves, vdd):
    """Count errors, phase errors, final filter voltage and power of one run."""
    ref = measure.edge_times(waves["time"], waves["ref"], vdd / 2, "rise")
    ref = ref[-SIGN_CYCLES:] if ref.size >= SIGN_CYCLES else ref
    div = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    ring = measure.edge_times(waves["time"], waves["ring"], vdd / 2, "rise")
    start = ref[0] - REF_PERIOD / 2
    count = measure.count_errors(div, ring, RATIO, start, SIGN_CYCLES)
    _, errors = measure.phase_errors(ref, div, REF_PERIOD)
    result = {"count": count, "errors": errors, "series": float(waves["series"][-1])}
    if count == 0:
        after = div[div >= start]
        result["power"] = measure.supply_power(waves["time"], waves["supply"], vdd,
                                               after[0], after[SIGN_CYCLES])
    return result


# ----------------------------------------------------------------------------
# Phase-domain model against the runs
# ----------------------------------------------------------------------------
def model_parts(header, band, curve, scale, pump):
    """The model with this bench's oscillator curve, as fitted, and its pump."""
    vctrl = sorted(curve)
    oscillator = phase_model.Oscillator(vctrl, {band: [curve[value] * scale for value in vctrl]})
    filt = phase_model.Filter.at(common.corner_param(header, "rscale"), common.corner_param(header, "cscale"))
    return phase_model.Parts(oscillator, pump, filt)


def model_settling(parts, band, vctrl, stop):
    """The model from the settling run's start to its stop, gear switch included."""
    first_ref = STANDIN_FIRST + PHASE_STEP
    gears = [(0, FAST_CODE), (first_ref + (FAST_CYCLES - 0.5) * REF_PERIOD, NARROW_CODE)]
    return phase_model.step_response(parts, band, RATIO, vctrl, STANDIN_FIRST, first_ref, stop,
                                     gears)


def model_gap(parts, band, vctrl):
    """Early-minus-late phase gap of the model, started in lock, narrow gear."""
    errors = {}
    for name, shift in (("early", SIGN_STEP), ("late", -SIGN_STEP)):
        first_ref = STANDIN_FIRST - shift
        stop = first_ref + (SIGN_CYCLES - 0.5) * REF_PERIOD
        _, errors[name] = phase_model.step_response(parts, band, RATIO, vctrl, STANDIN_FIRST,
                                                    first_ref, stop, [(0, NARROW_CODE)])
    cycles = min(errors["early"].size, errors["late"].size)
    if cycles < SIGN_CYCLES:
        raise ValueError(f"the model's sign runs gave {cycles} cycles, not {SIGN_CYCLES}")
    return errors["early"][:SIGN_CYCLES] - errors["late"][:SIGN_CYCLES]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, Path(folder), vdd
        self.cpu = {}
        self.gain = None
        # every step that runs ngspice holds a slot, so the runs at once stay
        # within the bench's pool
        self.slots = threading.BoundedSemaphore(common.pool_size())

    def emit(self, name, value, form=".4f"):
        print(f"{name} = {value:{form}}", flush=True)

    # oscillator and preset
    def preset(self):
        """Band, control voltage and curve, and the frequency at FINE_STEP there."""
        folder = self.folder / "oscillator"
        start = common.oscillator_start(self.header, self.netlist, folder / "settle")
        vmid = start[0]["vmid"]
        band, vctrl, curve, centre = find_preset(self.header, self.netlist, folder / "preset",
                                                 RATIO, start, vmid)
        fine = common.run_points(self.header, self.netlist, folder / "fine", [(band, vctrl)],
                                 start, step=FINE_STEP)[(band, vctrl)]
        points = curve_points(common.EXTRA_LOW + common.GAIN_POINTS + (self.vdd,), curve)
        curve.update({value: freq for (_, value), freq in common.run_split(
            self.header, self.netlist, folder / "curve",
            [(band, value) for value in points], start).items()})
        return band, vctrl, curve, fine, centre

    # whole PLL
    def pilot(self, run, band, vctrl, cells):
        """Settled start and pilot figures of the whole PLL at vctrl."""
        folder = self.folder / f"pilot{run}"
        with self.slots:
            start = pll_start(self.header, self.netlist, cells, folder / "settle", band, vctrl,
                              0, self.vdd)
            # the whole run starts from the settled start, so only the bench keeps a state
            state = not os.environ.get("NAIAD_LOOP_FULL")
            deck = pll_deck(self.header, cells, band, start, self.vdd, [(0, 0)], [], PILOT_STOP,
                            state=state)
            self.cpu[f"pilot{run}"] = common.run_timed(deck, folder, 1800)
        figures = pilot_figures(common.read_waves(folder, COLUMNS, PILOT_STOP), self.vdd)
        if state:
            figures["state"] = folder / "state.raw"
        return start, figures

    def transistor_decks(self, band, start, pilot, cells, gear, offsets, cycles, stop=None,
                         switch=None):
        """Decks from the pilot's divided edges, one per reference offset.

        The reference's first edge clears the detector a little after the
        divided edge before the first counted one, while the pump is still
        off, so no divided edge waits in the detector for its partner.
        Returns {name: (deck, stop time)}.
        """
        edges = pilot["edges"]
        clear = edges[0] + CLEAR_AFTER - pilot["driver"]
        gears = [(0, 0), (edges[0] + GEAR_AFTER, gear)]
        if switch is not None:
            gears.append((edges[1] + (switch - 0.5) * REF_PERIOD, NARROW_CODE))
        decks = {}
        for name, shift in offsets.items():
            first = edges[1] - shift - pilot["driver"]
            ref_edges = [clear] + [first + index * REF_PERIOD for index in range(cycles)]
            end = stop or first + (cycles + 0.5) * REF_PERIOD + pilot["driver"]
            decks[name] = (pll_deck(self.header, cells, band, start, self.vdd, gears, ref_edges,
                                    end), end)
        return decks

    def restart_decks(self, band, pilot, cells, offsets, cycles):
        """Decks from the pilot's state just after a divided edge, one per offset.

        The pilot has loaded N = 15 and its detector holds that divided edge,
        as the runs from the settled start hold theirs before the clearing
        edge, so the runs take the pilot's state there and skip its first
        20 ns. Returns {name: (deck, stop time)}.
        """
        edges = pilot["edges"][pilot["edges"] + RESTART_AFTER < PILOT_STOP]
        if edges.size == 0:
            raise ngspice.SimulationError("pilot: no divided edge to start the runs from")
        anchor = edges[-1]
        began, state = ngspice.read_raw_state(pilot["state"], anchor + RESTART_AFTER)
        clear = anchor + CLEAR_AFTER - pilot["driver"] - began
        if clear <= 0:
            raise ngspice.SimulationError(f"pilot state at {began:.4e} s is past the clearing edge")
        gears = [(0, 0), (anchor + GEAR_AFTER - began, NARROW_CODE)]
        period = RATIO / pilot["frequency"]
        decks = {}
        for name, shift in offsets.items():
            first = anchor + period - shift - pilot["driver"] - began
            ref_edges = [clear] + [first + index * REF_PERIOD for index in range(cycles)]
            end = first + (cycles + 0.5) * REF_PERIOD + pilot["driver"]
            decks[name] = (pll_deck(self.header, cells, band, state, self.vdd, gears, ref_edges,
                                    end, restart=True), end)
        return decks

    def run_timed(self, deck, folder, timeout):
        with self.slots:
            return common.run_timed(deck, folder, timeout)

    def run_decks(self, decks):
        """Run decks side by side; a failed run gives None and a message."""
        results = {}
        with ThreadPoolExecutor(max_workers=min(len(decks), common.pool_size())) as pool:
            futures = {name: pool.submit(self.run_timed, deck, self.folder / name, 3600)
                       for name, (deck, _) in decks.items()}
            for name, future in futures.items():
                try:
                    self.cpu[name] = future.result()
                    results[name] = common.read_waves(self.folder / name, COLUMNS, decks[name][1])
                except ngspice.SimulationError as error:
                    print(f"loop.py: {name} run failed: {error}", file=sys.stderr)
                    results[name] = None
        return results

    def run_settling(self, deck, folder, runs=None, name="settling"):
        """Run a settling deck, deck(step, options), at each setting in turn after a stall.

        A stall is a time step too small; any other failure, or a stall at
        the last setting, fails the bench. runs defaults to the head's
        settings at this process. Returns the number of the setting that ran.
        """
        runs = runs or settling_runs()[0]
        for attempt, (step, options) in enumerate(runs, start=1):
            try:
                self.cpu[name] = common.run_timed(deck(step, options), folder, 3600)
                break
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(runs):
                    raise
                self.cpu[f"{name}_stalled{attempt}"] = common.run_cost(Path(folder) / "run.log")
                print(f"loop.py: {name.replace('_', ' ')} run stalled at {step} {options}, "
                      f"run again at {runs[attempt][0]}: {error}", file=sys.stderr)
        self.emit(f"{name}_step_ps", picoseconds(step), ".1f")
        self.emit(f"{name}_attempt", attempt, "d")
        return attempt

    def divider_edge(self, cells):
        """Figures of the divider edge run, which holds a slot of the pool."""
        folder = self.folder / "edge"
        with self.slots:
            self.cpu["edge"] = common.run_timed(edge_deck(self.header, cells, common.steps()[0]),
                                                folder, 1800)
        return pilot_figures(common.read_waves(folder, EDGE_COLUMNS, PILOT_STOP), self.vdd,
                             "divider edge run")

    def pump_curves(self):
        """The pump's curves for the model, narrow and fast gear, on a slot of the pool."""
        with self.slots:
            return common.pump_curves(self.header, self.netlist, self.folder / "pump", self.vdd,
                                      MODEL_CODES, MODEL_POINTS)

    def settling_run(self, band, curve, edge, scale, vctrl, stop):
        """The settling run, from the preset, the divider edge and the model's stop.

        It holds no slot of the pool: it is the bench's longest run, and
        the pilot and the transistor runs go beside it, so the bench keeps
        at most one run more than its pool. Where the process has a tail
        setting, the head runs through the fast gear and the first cycles of
        the narrow one, and the tail restarts from its state at a longer
        step limit.
        """
        folder = self.folder / "settling"
        folder.mkdir(parents=True, exist_ok=True)
        cells = settling_cells(self.netlist, folder)
        start = settling_start(self.header, cells, folder / "settle", band, vctrl, FAST_CODE)
        first_ref = STANDIN_FIRST + PHASE_STEP - edge["driver"]
        edges = [first_ref + index * REF_PERIOD
                 for index in range(int((stop - first_ref) / REF_PERIOD) + 1)]
        switch_at = first_ref + (FAST_CYCLES - 0.5) * REF_PERIOD
        gears = [(0, FAST_CODE), (switch_at, NARROW_CODE)]
        restart = round(first_ref + (TAIL_CYCLES + 0.75) * REF_PERIOD, 12)
        runs, tail_setting = settling_runs()
        head_stop = restart if tail_setting and restart < stop else stop

        def deck(step, options, **run):
            return settling_deck(self.header, cells, start, curve, edge, scale, gears, edges,
                                 head_stop, step, options, band=band, **run)

        attempt = self.run_settling(lambda step, options: deck(step, options,
                                                               state=head_stop < stop),
                                    folder, runs)
        waves = common.read_waves(folder, SETTLING_COLUMNS, head_stop)
        if head_stop < stop:
            waves = joined(waves, self.settling_tail(
                folder, cells, curve, edge, scale, band, gears, edges, restart, stop,
                (tail_setting,) + tuple(runs[attempt - 1:])), restart)
        figures, cycle_times, errors = lock_figures(waves, self.vdd)
        step = max(1, waves["time"].size // 4000)
        np.savetxt(self.folder / "vctrl.csv",
                   np.column_stack([waves["time"][::step], waves["vctrl"][::step]]),
                   delimiter=",", header="time_s,vctrl_v")
        np.savetxt(self.folder / "phase.csv", np.column_stack([cycle_times, errors]),
                   delimiter=",", header="time_s,error_s")
        return figures, cycle_times, errors

    def settling_tail(self, folder, cells, curve, edge, scale, band, gears, edges, restart,
                      stop, runs):
        """The settling run's tail from the head's state at `restart`, in its own time."""
        state = Path(folder) / "state.raw"
        began, nodes = ngspice.read_raw_state(state, restart - 0.05e-12)
        state.unlink()
        if abs(began - restart) > 0.05e-12:
            raise ngspice.SimulationError(f"{state}: the head ends at {began:.6e} s, "
                                          f"not {restart:.6e} s")
        tail_gears, tail_edges = shifted(gears, edges, restart)
        self.run_settling(lambda step, options: settling_deck(
            self.header, cells, nodes, curve, edge, scale, tail_gears, tail_edges,
            stop - restart, step, options, band=band, restart=restart),
            Path(folder) / "tail", runs, "settling_tail")
        return common.read_waves(Path(folder) / "tail", SETTLING_COLUMNS, stop - restart)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", metavar="FOLDER",
                        help="print the figures of a finished whole transistor run")
    args = parser.parse_args()
    if args.report:
        report_full(args.report)
        return 0

    began = time.monotonic()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(header, netlist, folder, vdd)
    cells = transistor_cells(netlist, folder)

    # preset band and control voltage for N = 15, the divider's edge and the
    # pump's curves beside it
    with ThreadPoolExecutor(max_workers=1) as side:
        edge_job = side.submit(bench.divider_edge, cells)
        pump_job = side.submit(bench.pump_curves)
        band, vctrl, curve, fine, centre = bench.preset()
        edge = edge_job.result()
        pump = pump_job.result()
    bench.emit("cpu_preset_s", common.cpu_seconds(), ".0f")
    near = sorted(curve, key=lambda value: abs(value - vctrl))[:2]
    bench.gain = abs(np.log(curve[near[0]] / curve[near[1]]) / (near[0] - near[1]))
    bench.emit("preset_band", band, "d")
    common.confirm_band(band, centre, RATIO)
    bench.emit("preset_vctrl_v", vctrl)
    bench.emit("div_rise_ps", edge["rise"] * 1e12, ".2f")
    bench.emit("div_fall_ps", edge["fall"] * 1e12, ".2f")
    bench.emit("div_duty", edge["duty"], ".4f")
    bench.emit("driver_delay_ps", edge["driver"] * 1e12, ".2f")

    # The whole PLL runs slow of the oscillator deck by the step offset, so
    # the stand-in takes the curve moved by it, and the pilot and the
    # settling run both start where the offset puts 3.75 GHz.
    table = np.interp(vctrl, sorted(curve), [curve[value] for value in sorted(curve)])
    offset = step_offset(table, fine, common.STEP, FINE_STEP, common.steps()[0])
    vctrl = round(vctrl - offset / bench.gain, 5)
    scale = float(np.exp(offset))
    lock = vctrl
    bench.emit("step_offset_pct", 100 * np.expm1(offset), ".4f")
    bench.emit("osc_fit_scale", scale, ".5f")

    # the settling run's stop from the model's own settling run
    parts = model_parts(header, band, curve, scale, pump)
    stop, settled, capped = settling_plan(*model_settling(parts, band, lock, MODEL_HORIZON),
                                          settling_cap())
    print(f"loop.py: settling run to {stop * 1e9:.0f} ns"
          f"{', capped' if capped else ''}", file=sys.stderr)

    full = os.environ.get("NAIAD_LOOP_FULL")
    with ThreadPoolExecutor(max_workers=1) as pool:
        if not full:
            settling = pool.submit(bench.settling_run, band, curve, edge, scale, lock, stop)

        # pilot on the whole PLL, again until it runs within PILOT_TOL of 3.75 GHz
        start, pilot = bench.pilot(0, band, vctrl, cells)
        table = np.interp(vctrl, sorted(curve), [curve[value] for value in sorted(curve)])
        bench.emit("pilot_fit_scale", pilot["frequency"] / table, ".5f")
        bench.emit("divider_delay_ps", pilot["delay"] * 1e12, ".2f")
        bench.emit("pilot_div_rise_ps", pilot["rise"] * 1e12, ".2f")
        bench.emit("pilot_div_duty", pilot["duty"], ".4f")
        error = np.log(pilot["frequency"] / TARGET_HZ)
        run = 0
        while abs(error) > PILOT_TOL and run < PILOT_RUNS - 1:
            run += 1
            vctrl = round(vctrl - error / bench.gain, 5)
            start, pilot = bench.pilot(run, band, vctrl, cells)
            error = np.log(pilot["frequency"] / TARGET_HZ)
        bench.emit("lock_vctrl_v", vctrl)
        bench.emit("pilot_freq_error_pct", 100 * (pilot["frequency"] / TARGET_HZ - 1), ".5f")
        bench.emit("n_ack_ns", pilot["ack"] * 1e9, ".3f")
        if full:
            table = np.interp(vctrl, sorted(curve), [curve[value] for value in sorted(curve)])
            parts = model_parts(header, band, curve, pilot["frequency"] / table, pump)
            write_full(bench, band, start, pilot, cells, full, parts, vctrl, stop)
            return 0

        decks = bench.restart_decks(band, pilot, cells, {"early": SIGN_STEP, "late": -SIGN_STEP},
                                    SIGN_CYCLES)
        for path in folder.glob("pilot*/state.raw"):
            path.unlink()
        runs = bench.run_decks(decks)
        figures, cycle_times, errors = settling.result()

    bench.emit("settling_stop_ns", stop * 1e9, ".0f")
    if settled is not None:
        bench.emit("model_settle_ns", settled * 1e9, ".0f")
    bench.emit("settling_stop_capped", int(capped), "d")
    for name in ("locked_cycles", "static_phase_error_ps", "static_phase_drift_ps",
                 "decay_tau_ns", "first_error_ps"):
        bench.emit(name, figures[name], "d" if name == "locked_cycles" else ".3f")
    earlier, last = window_means(errors, FINAL_CYCLES) * 1e12
    bench.emit("window_before_ps", earlier, ".3f")
    bench.emit("window_last_ps", last, ".3f")

    # count, sign and power of the transistor runs
    measured = {name: transistor_figures(waves, vdd) if waves is not None else None
                for name, waves in runs.items()}
    counts = [SIGN_CYCLES if value is None else value["count"] for value in measured.values()]
    bench.emit("transistor_count_errors", max(counts), "d")
    if any(value is None for value in measured.values()):
        sign = 2
    else:
        early, late = measured["early"], measured["late"]
        cycles = min(early["errors"].size, late["errors"].size)
        sign = measure.sign_errors(early["errors"][:cycles], late["errors"][:cycles],
                                   early["series"], late["series"])
        bench.emit("gap_first_ps", (early["errors"][0] - late["errors"][0]) * 1e12, ".3f")
        bench.emit("gap_last_ps", (early["errors"][cycles - 1] - late["errors"][cycles - 1])
                   * 1e12, ".3f")
        bench.emit("vctrl_gap_mv", (early["series"] - late["series"]) * 1e3, ".5f")
        np.savetxt(folder / "transistor.csv",
                   np.column_stack([np.arange(cycles), early["errors"][:cycles],
                                    late["errors"][:cycles]]),
                   delimiter=",", header="cycle,early_error_s,late_error_s")
    bench.emit("transistor_sign_errors", sign, "d")

    # phase-domain model against the settling run and the transistor runs' gap
    model_times, model_errors = model_settling(parts, band, lock, stop)
    settling_pct = phase_model.agreement_pct(model_times, model_errors, cycle_times, errors,
                                             PHASE_STEP)
    bench.emit("model_settling_error_pct", settling_pct, ".3f")
    bench.emit("model_static_phase_error_ps",
               measure.static_phase_error(model_errors, FINAL_CYCLES) * 1e12, ".3f")
    bench.emit("model_static_phase_drift_ps",
               measure.static_phase_drift(model_errors, FINAL_CYCLES) * 1e12, ".3f")
    np.savetxt(folder / "model_phase.csv", np.column_stack([model_times, model_errors]),
               delimiter=",", header="time_s,error_s")
    if all(value is not None for value in measured.values()):
        gap = model_gap(parts, band, lock)[:cycles]
        transistor_gap = early["errors"][:cycles] - late["errors"][:cycles]
        cycle_axis = REF_PERIOD * np.arange(cycles)
        gap_pct = phase_model.agreement_pct(cycle_axis, gap, cycle_axis, transistor_gap,
                                            2 * SIGN_STEP)
        bench.emit("model_gap_last_ps", gap[-1] * 1e12, ".3f")
        bench.emit("model_gap_error_pct", gap_pct, ".3f")
        bench.emit("model_error_pct", max(settling_pct, gap_pct), ".3f")
    powers = [value["power"] for value in measured.values() if value and "power" in value]
    if powers:
        bench.emit("power_mw", 1e3 * float(np.mean(powers)))
    for name, (seconds, points) in bench.cpu.items():
        bench.emit(f"cpu_{name}_s", seconds, ".0f")
        bench.emit(f"timepoints_{name}", points, "d")
    bench.emit("cpu_s", common.cpu_seconds(), ".0f")
    bench.emit("wall_s", time.monotonic() - began, ".0f")
    if any(value is None for value in measured.values()) or max(counts):
        return 1
    return 0


def write_full(bench, band, start, pilot, cells, folder, parts, vctrl, stop):
    """Write the whole transistor deck, to be run outside the bench.

    It starts as the settling run does, takes a 3 ps step limit at every
    corner, stops where the settling run at the corner stops, and runs
    longer than a bench may take, so make runs it with ngspice directly.
    The model's run from the same start is written beside it for the report.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (bench.header, cells):
        (folder / Path(source).name).write_text(Path(source).read_text())
    deck, _ = bench.transistor_decks(band, start, pilot, cells, FAST_CODE, {"full": -PHASE_STEP},
                                     int((stop - pilot["edges"][1]) / REF_PERIOD), stop=stop,
                                     switch=FAST_CYCLES)["full"]
    deck = with_slow_nodes(deck)
    deck = deck.replace(str(bench.header), Path(bench.header).name)
    deck = deck.replace(str(cells), Path(cells).name)
    (folder / "full.sp").write_text(deck)
    (folder / ".spiceinit").write_text((bench.folder / "pilot0" / ".spiceinit").read_text())
    (folder / "vdd.txt").write_text(f"{bench.vdd}\n")
    (folder / "stop.txt").write_text(f"{stop:.6e}\n")

    # the model from the same start: fast gear, reference 250 ps late
    edges = pilot["edges"]
    gears = [(0, FAST_CODE), (edges[1] + (FAST_CYCLES - 0.5) * REF_PERIOD, NARROW_CODE)]
    times, errors = phase_model.step_response(parts, band, RATIO, vctrl, edges[1],
                                              edges[1] + PHASE_STEP, stop, gears)
    np.savetxt(folder / "model_phase.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,error_s")
    bench.emit("full_deck_written", 1, "d")


def with_slow_nodes(deck):
    """The whole deck, also saving SLOW_VECTORS and writing them to slow.txt."""
    save = f"save {' '.join(VECTORS)}"
    record = f"wrdata waves.txt {' '.join(VECTORS)}"
    if deck.count(save) != 1 or deck.count(record) != 1:
        raise ValueError("the whole deck has no single save and wrdata of its vectors")
    deck = deck.replace(save, f"{save} {' '.join(SLOW_VECTORS)}")
    return deck.replace(record, f"{record}\nwrdata slow.txt {' '.join(SLOW_VECTORS)}")


def report_full(folder):
    """Figures of the whole transistor run from its folder.

    Its final time and cost are printed first, so a run that stopped short
    is recorded before the report fails on it.
    """
    folder = Path(folder)
    log = (folder / "full.log").read_text(errors="replace")
    seconds, points = common.run_cost(folder / "full.log")
    print(f"full_cpu_s = {seconds:.0f}")
    print(f"full_timepoints = {points}")
    path = folder / "waves.txt"
    if path.is_file():
        print(f"full_final_ns = {np.loadtxt(path, ndmin=2)[-1, 0] * 1e9:.2f}")
    ngspice.check_log(log, str(folder / "full.log"))
    vdd = float((folder / "vdd.txt").read_text())
    if not (folder / "stop.txt").is_file():
        raise ngspice.SimulationError(f"{folder}: no stop.txt beside the whole deck")
    stop = float((folder / "stop.txt").read_text())
    print(f"full_stop_ns = {stop * 1e9:.0f}")
    waves = common.read_waves(folder, COLUMNS, stop)
    figures, cycle_times, errors = lock_figures(waves, vdd, skip=1)
    for name, value in figures.items():
        print(f"full_{name} = {value:{'d' if name == 'locked_cycles' else '.3f'}}")
    np.savetxt(folder / "phase.csv", np.column_stack([cycle_times, errors]), delimiter=",",
               header="time_s,error_s")
    earlier, last = window_means(errors, FINAL_CYCLES) * 1e12
    print(f"full_window_before_ps = {earlier:.3f}")
    print(f"full_window_last_ps = {last:.3f}")
    model = np.loadtxt(folder / "model_phase.csv", delimiter=",", ndmin=2)
    print(f"full_model_error_pct = "
          f"{phase_model.agreement_pct(model[:, 0], model[:, 1], cycle_times, errors, PHASE_STEP):.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
