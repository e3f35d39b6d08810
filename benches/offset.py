#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py : static phase error of the loop by source
# ----------------------------------------------------------------------------
"""Detector, pump and filter in lock between driven clocks, and the pump alone."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# The package comes first, as benches/ holds a script of the same name.
from model import loop as phase_model, measure, ngspice, offset, spur  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_PERIOD   = 4e-9
RATIO        = 15
NARROW_CODE  = 1
EDGE         = 20e-12
FIRST_EDGE   = 2e-9         # first reference edge at its source
CYCLES       = 6
DRIFT_FROM   = 2            # cycles skipped before the drift fit and the edges
SAMPLE_AT    = 2.5e-9       # filter sampled this long after each reference edge
STEP         = "10p"
OPTIONS      = "method=trap rshunt=1e10 chgtol=1e-16 trtol=1"
SPAN         = 100e-12      # largest balance offset accepted
BALANCE_TOL  = 0.1e-12
SEARCH_STEPS = 4
PUMP_POINTS  = 13
TIMEOUT      = 1200
STANDIN      = ROOT / "benches" / "standins" / "naiad_osc_div.sp"

# The loop bench's settling run at tt (CI run of the datasheet's Section 5):
# its control voltage at 700 ns and the divider edge run's fit of the
# stand-in's divided clock.
LOCK_VCTRL   = 0.3718
DIV_RISE     = 7.01e-12
DIV_FALL     = 7.42e-12
DIV_DUTY     = 0.2658

# first probes of each search, divided minus reference edge at the sources
PROBES = {"loop": (-4e-12, 4e-12), "spur": (-12e-12, -6e-12)}

GATES = ["up_gate", "upb_gate", "dn_gate", "dnb_gate"]
CHAIN_COLUMNS = ["ref", "div", "ref_inv", "fb_inv", "up", "upb", "dn", "dnb", *GATES,
                 "reset_n", "series", "vctrl"]
CHAIN_VECTORS = ["v(ref_clk)", "v(div_clk)", "v(xpfd.ref_inv)", "v(xpfd.fb_inv)", "v(up)",
                 "v(upb)", "v(dn)", "v(dnb)", *[f"v(xcp.{gate})" for gate in GATES],
                 "v(xpfd.reset_n)", "v(xlpf.series)", "v(vctrl)"]
PUMP_COLUMNS = ["up", "upb", "dn", "dnb", *GATES, "series", "vctrl", "dummy"]
PUMP_VECTORS = ["v(up)", "v(upb)", "v(dn)", "v(dnb)", *[f"v(xcp.{gate})" for gate in GATES],
                "v(xlpf.series)", "v(vctrl)", "v(xcp.dummy)"]
ANCHOR       = 30e-12       # down switch's gate start after FIRST_EDGE, lock-timed runs
TIMING_TOL   = 0.03e-12     # largest gate edge error of the lock-timed run
TIMING_RUNS  = 3
NUDGE        = 0.5e-12      # dummy gate's end moved for the sensitivity runs
HELD = ("xbias.", "xcp.", "xlpf.", "ibias_", "vmid", "vctrl")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def cells_file(netlist, folder):
    text = Path(netlist).read_text() + (ROOT / "spice" / "naiad_cp.sp").read_text()
    text += STANDIN.read_text()
    path = Path(folder) / "offset_cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def pulse(name, start, end, active_high):
    """Pulses at `name` through the project's inverter, from start to end at the
    source's half swing."""
    low, high = ("{vdd}", "0") if active_high else ("0", "{vdd}")
    return [f"V{name} {name}_src 0 PULSE({low} {high} {start - EDGE / 2:.6e} {EDGE:.3e} "
            f"{EDGE:.3e} {end - start - EDGE:.6e} {REF_PERIOD:.6e})",
            f"X{name}_drive {name}_src {name} vdrive 0 naiad_inv",
            f"Cw_{name}_src {name}_src 0 {{cwire}}"]


def clock(name, first):
    """250 MHz clock at `name` through two of the project's inverters."""
    return [f"V{name} {name}_src 0 PULSE(0 {{vdd}} {first - EDGE / 2:.6e} {EDGE:.3e} "
            f"{EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
            f"X{name}1 {name}_src {name}_bar vdrive 0 naiad_inv",
            f"X{name}2 {name}_bar {name} vdrive 0 naiad_inv",
            f"Cw_{name}_bar {name}_bar 0 {{cwire}}"]


def standin(first):
    """The settling run's divided clock at exactly the reference's rate."""
    return [".func fosc(v) {ndiv*fref}",
            f".param ndiv={RATIO} fref={1 / REF_PERIOD:.6e} duty={DIV_DUTY:.5f}",
            f".param rise_width={DIV_RISE / (2.197 * REF_PERIOD):.6e} "
            f"fall_width={DIV_FALL / (2.197 * REF_PERIOD):.6e}",
            f".param phase0={1 - first / REF_PERIOD:.6f}",
            "Xosc vctrl div_clk vdd 0 naiad_osc_div"]


def top(kind, offset_s=0.0, timing=None):
    """The settling run's detector, pump, filter and bias, with the clocks of `kind`.

    quiet holds every input for the operating point; loop drives the
    divided clock from the settling run's stand-in and spur from a source
    through two inverters, both at offset_s from the reference's source;
    pump pulses each of the pump's inputs from the (start, end) in timing,
    and idle holds them.
    """
    quiet = kind == "quiet"
    lines = ["Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}"]
    if kind in ("loop", "spur"):
        lines += clock("ref_clk", FIRST_EDGE)
        if kind == "loop":
            lines += standin(FIRST_EDGE + offset_s)
        else:
            lines += clock("div_clk", FIRST_EDGE + offset_s)
        lines += ["Xpfd   ref_clk div_clk preset_en up upb dn dnb vdd 0 naiad_pfd",
                  "Xlogic div_clk logic_clk vdd 0 naiad_inv",
                  "Cw_ref_clk ref_clk 0 {cwire}", "Cw_div_clk div_clk 0 {cwire}",
                  "Cw_logic_clk logic_clk 0 {cwire}"]
    elif kind == "pump":
        for name, (_, active_high) in offset.SWITCHES.items():
            lines += pulse(name, *timing[name], active_high)
    elif kind == "idle":
        lines += [line for name in ("up", "dn") for line in common.driver(name, 0)[:2]]
        lines += [line for name in ("upb", "dnb") for line in common.driver(name, 1)[:2]]
        lines += [f"Cw_{name}_in {name}_in 0 {{cwire}}" for name in ("up", "upb", "dn", "dnb")]
    elif quiet:
        lines += ["Vidle_up up 0 0", "Vidle_upb upb 0 {vdd}",
                  "Vidle_dn dn 0 0", "Vidle_dnb dnb 0 {vdd}"]
    else:
        raise ValueError(f"unknown deck {kind!r}")

    lines.append(common.driven("preset_en", [(0, 0)], quiet).rstrip())
    lines.append(common.driven("pd", [(0, 0)], quiet).rstrip())
    for bit in range(3):
        lines.append(common.driven(f"gear{bit}", [(0, NARROW_CODE >> bit & 1)], quiet).rstrip())
    lines += [
        "* the V-to-I's and ring's bias inputs parked on sources, as in the settling run",
        "Xbias  ibias_cp ibias_vi ibias_ring vmid pd vdd 0 naiad_bias",
        "Vpark_vi   ibias_vi   0 0.3",
        "Vpark_ring ibias_ring 0 0.3",
        "Xcp    up upb dn dnb gear0 gear1 gear2 vctrl ibias_cp vdd 0 naiad_cp",
        "Xlpf   vctrl preset_en vmid vdd 0 naiad_lpf",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("ibias_cp", "ibias_vi", "ibias_ring", "vmid", "up", "upb", "dn",
                          "dnb", "vctrl")]
    return lines


def start(header, cells, folder):
    lines = top("quiet") + [f"Vhold vctrl 0 {LOCK_VCTRL:.6f}",
                            f".ic v(xlpf.series)={LOCK_VCTRL:.6f}"]
    nodes, _ = common.operating_point(header, cells, lines, folder, HELD)
    return nodes


def deck(header, cells, nodes, kind, vectors, offset_s=0.0, timing=None):
    stop = FIRST_EDGE + CYCLES * REF_PERIOD
    lines = [f"naiad-step static offset, {kind}", f".include {header}", f".include {cells}", ""]
    lines += top(kind, offset_s, timing)
    lines += common.ic_lines(nodes)
    if kind in ("loop", "spur"):
        lines.append(".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd}")
    if kind == "loop":
        lines.append(".ic v(xosc.excess)=0")
    lines.append(f".option {OPTIONS}")
    lines += ngspice.transient_control(vectors, stop, STEP)
    return "\n".join(lines) + "\n", stop


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.folder, self.vdd = header, Path(folder), vdd
        self.cells = cells_file(netlist, self.folder)
        self.netlist = netlist
        filt = phase_model.Filter.at(common.corner_param(header, "rscale"),
                                     common.corner_param(header, "cscale"))
        self.c1, self.c2 = filt.c1, filt.c2
        self.nodes = start(header, self.cells, self.folder / "settle")

    def run(self, name, kind, vectors, columns, offset_s=0.0, timing=None):
        text, stop = deck(self.header, self.cells, self.nodes, kind, vectors, offset_s, timing)
        common.run_timed(text, self.folder / name, TIMEOUT)
        return common.read_waves(self.folder / name, columns, stop)

    def drift(self, waves):
        """Filter voltage, charge-weighted over C1 and C2, a cycle from DRIFT_FROM on."""
        times = FIRST_EDGE + SAMPLE_AT + REF_PERIOD * np.arange(DRIFT_FROM, CYCLES)
        series = np.interp(times, waves["time"], waves["series"])
        vctrl = np.interp(times, waves["time"], waves["vctrl"])
        return spur.drift_per_cycle((self.c1 * series + self.c2 * vctrl) / (self.c1 + self.c2))

    def edges(self, waves, names):
        """Rising and falling edges of each node over the cycles that are read."""
        level = self.vdd / 2
        begin = FIRST_EDGE + (DRIFT_FROM - 0.25) * REF_PERIOD
        end = FIRST_EDGE + (CYCLES - 0.25) * REF_PERIOD
        found = {}
        for name in names:
            pair = [measure.edge_times(waves["time"], waves[name], level, direction)
                    for direction in ("rise", "fall")]
            found[name] = tuple(edges[(edges >= begin) & (edges <= end)] for edges in pair)
        return found

    def search(self, kind):
        """Balance of one clock setting by secant steps; the last run is at the balance."""
        trials, waves = [], None
        for index, probe in enumerate(PROBES[kind]):
            waves = self.run(f"{kind}_probe{index}", kind, CHAIN_VECTORS, CHAIN_COLUMNS, probe)
            trials.append((probe, self.drift(waves)))
        balance, slope = offset.secant(trials, SPAN)
        for step in range(SEARCH_STEPS):
            waves = self.run(f"{kind}_search{step}", kind, CHAIN_VECTORS, CHAIN_COLUMNS, balance)
            residual = self.drift(waves)
            trials.append((balance, residual))
            if abs(residual / slope) < BALANCE_TOL:
                break
            balance, slope = offset.secant(trials, SPAN)
        else:
            raise ngspice.SimulationError(
                f"{kind}: no balance within {BALANCE_TOL * 1e12:g} ps after {SEARCH_STEPS} steps")
        found = self.edges(waves, offset.NODES)
        paths = offset.delays(found, REF_PERIOD)
        cycles = FIRST_EDGE + REF_PERIOD * np.arange(DRIFT_FROM, CYCLES)
        paths["ref_chain"] = offset.skew(cycles, found["ref"][0], REF_PERIOD)
        paths["div_chain"] = offset.skew(cycles + balance, found["div"][0], REF_PERIOD)
        return {"source": balance, "residual": -residual / slope, "slope": slope,
                "runs": len(trials), "paths": paths, "terms": offset.path_terms(paths),
                "timing": offset.gate_timing(found, REF_PERIOD)}

    def pump_curve(self):
        pump = common.pump_curves(self.header, self.netlist, self.folder / "pump_dc", self.vdd,
                                  (NARROW_CODE,), PUMP_POINTS)
        return (float(np.interp(LOCK_VCTRL, pump.vctrl, pump.up[NARROW_CODE])),
                float(np.interp(LOCK_VCTRL, pump.vctrl, pump.down[NARROW_CODE])))

    def idle(self):
        return self.drift(self.run("idle", "idle", PUMP_VECTORS, PUMP_COLUMNS))

    def pulsed(self, name, timing):
        """A run of the pump alone with its inputs pulsed from `timing`."""
        waves = self.run(name, "pump", PUMP_VECTORS, PUMP_COLUMNS, timing=timing)
        found = self.edges(waves, GATES)
        cycles = REF_PERIOD * np.arange(DRIFT_FROM, CYCLES)
        sources = {signal: (start + cycles, end + cycles) for signal, (start, end) in timing.items()}
        up = offset.pulse_width(*found["upb_gate"], active_high=False)
        down = offset.pulse_width(*found["dn_gate"], active_high=True)
        times = FIRST_EDGE + SAMPLE_AT + cycles
        return {"drift": self.drift(waves), "excess": up - down, "width": 0.5 * (up + down),
                "timing": offset.gate_timing(found, REF_PERIOD),
                "delays": offset.driver_delays(sources, found, REF_PERIOD),
                "dummy": float(np.median(np.interp(times, waves["time"],
                                                   waves["dummy"] - waves["vctrl"])))}


def emit(name, value, form=".3f"):
    print(f"{name} = {value:{form}}", flush=True)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    began = time.monotonic()
    bench = Bench(header, netlist, folder, vdd)

    # balances between driven clocks, the pump's DC currents and its idle drift
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        jobs = {"loop": pool.submit(bench.search, "loop"),
                "spur": pool.submit(bench.search, "spur"),
                "dc": pool.submit(bench.pump_curve),
                "idle": pool.submit(bench.idle)}
        found = {name: job.result() for name, job in jobs.items()}
    loop, spur_run = found["loop"], found["spur"]
    up, down = found["dc"]

    # pump alone: inputs pulsed together for the detector's own width, then
    # with the gates at the lock's timing, the dummies first with their partners
    width = 0.5 * (loop["paths"]["up_width"] + loop["paths"]["dn_width"])
    aligned = bench.pulsed("pump_aligned", {name: (FIRST_EDGE, FIRST_EDGE + width)
                                            for name in offset.SWITCHES})
    target = loop["timing"]
    lock = offset.source_timing(target, aligned["delays"], FIRST_EDGE + ANCHOR)
    skewed = dict(lock, up=lock["upb"], dnb=lock["dn"])
    pumped = {"aligned": aligned, "skew": bench.pulsed("pump_skew", skewed)}

    # The pump's charge moves by several ps a ps of the dummy gates' timing,
    # so the lock-timed run is repeated with each source moved by its gate's
    # error until every gate edge lies within TIMING_TOL of the chain's.
    for attempt in range(TIMING_RUNS):
        pumped["lock"] = bench.pulsed(f"pump_lock{attempt}", lock)
        error = offset.timing_error(target, pumped["lock"]["timing"])
        if error < TIMING_TOL:
            break
        lock = offset.retimed(lock, target, pumped["lock"]["timing"])
    else:
        raise ngspice.SimulationError(
            f"lock-timed pump run {error * 1e12:.3f} ps off the chain after {TIMING_RUNS} runs")

    # sensitivity to each dummy switch's turn-on at the end of the pulse
    nudged = {}
    for name in ("up", "dnb"):
        start, end = lock[name]
        nudged[name] = bench.pulsed(f"pump_{name}_later", dict(lock, **{name: (start, end + NUDGE)}))
    pump = offset.pump_terms({name: (run["drift"], run["excess"]) for name, run in pumped.items()},
                             found["idle"], aligned["width"], up, down, bench.c1 + bench.c2)

    emit("lock_vctrl_v", LOCK_VCTRL, ".4f")
    emit("pump_up_ua", up * 1e6, ".4f")
    emit("pump_down_ua", down * 1e6, ".4f")
    emit("pump_current_ua", pump["current"] * 1e6, ".4f")
    for name, run in (("loop", loop), ("spur", spur_run)):
        paths, terms = run["paths"], run["terms"]
        balance = paths["phase"] + run["residual"]
        emit(f"{name}_balance_source_ps", (run["source"] + run["residual"]) * 1e12)
        emit(f"{name}_balance_ps", balance * 1e12)
        emit(f"{name}_residual_ps", run["residual"] * 1e12, ".4f")
        emit(f"{name}_slope_current_ua", run["slope"] * (bench.c1 + bench.c2) * 1e6, ".3f")
        emit(f"{name}_search_runs", run["runs"], "d")
        for key in ("ref_chain", "div_chain", "ref_input", "div_input", "up_set", "dn_set", "up_release", "dn_release",
                    "up_on", "up_off", "dn_on", "dn_off", "up_width", "dn_width",
                    "up_gate_width", "dn_gate_width"):
            emit(f"{name}_{key}_ps", paths[key] * 1e12)
        emit(f"{name}_gate_excess_ps", terms["gate_excess"] * 1e12)
        for gate, (begin, finish) in run["timing"].items():
            emit(f"{name}_{gate}_start_ps", begin * 1e12)
            emit(f"{name}_{gate}_end_ps", finish * 1e12)
        parts = {key: terms[key] for key in ("input", "detector_set", "detector_release",
                                               "drivers")}
        parts.update({key: pump[key] for key in ("pump_mismatch", "pump_leakage",
                                                 "pump_switching", "pump_skew", "dummy_timing")})
        for key, value in parts.items():
            emit(f"{name}_term_{key}_ps", value * 1e12)
        emit(f"{name}_sum_ps", sum(parts.values()) * 1e12)
        emit(f"{name}_unexplained_ps", (balance - sum(parts.values())) * 1e12)

    emit("pump_pulse_ps", width * 1e12)
    for name in ("aligned", "skew", "lock"):
        run = pumped[name]
        emit(f"pump_{name}_gate_excess_ps", run["excess"] * 1e12)
        emit(f"pump_{name}_alone_ps", offset.charge_offset(run["drift"], bench.c1 + bench.c2,
                                                           pump["current"]) * 1e12)
        emit(f"pump_{name}_dummy_offset_mv", run["dummy"] * 1e3, ".4f")
    emit("pump_aligned_term_ps", pump["pump_aligned"] * 1e12)
    for name, (begin, finish) in aligned["delays"].items():
        emit(f"pump_{name}_start_delay_ps", begin * 1e12)
        emit(f"pump_{name}_end_delay_ps", finish * 1e12)
    emit("pump_lock_runs", attempt + 1, "d")
    emit("pump_lock_timing_error_ps", error * 1e12, ".4f")
    locked = offset.pump_offset(pumped["lock"]["drift"], bench.c1 + bench.c2, pump["current"],
                                pumped["lock"]["excess"])
    for name, run in nudged.items():
        moved = offset.pump_offset(run["drift"], bench.c1 + bench.c2, pump["current"],
                                   run["excess"])
        emit(f"dummy_{name}_later_ps_per_ps", (moved - locked) / NUDGE)
    emit("cpu_s", common.cpu_seconds(), ".0f")
    emit("wall_s", time.monotonic() - began, ".0f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        sys.exit(1)
