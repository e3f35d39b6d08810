#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spur.py : reference spur from detector, pump and filter in lock
# ----------------------------------------------------------------------------
"""Control-voltage ripple in lock, narrow gear, and the oscillator gain."""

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
from model import measure, ngspice, spur  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_PERIOD   = 4e-9
RATIO        = 15
TARGET_HZ    = RATIO / REF_PERIOD
NARROW_CODE  = 1
EDGE         = 20e-12
FIRST_EDGE   = 2e-9         # first reference edge at its source
PROBES       = (-10e-12, 0.0)  # div minus ref at the sources, first search runs
LOCK_CYCLES  = 6            # every run in lock, the last one at the balance
SEARCH_STEPS = 4
BALANCE_TOL  = 0.5e-12      # offset left, from the drift and the last slope
SEARCH_SPAN  = 200e-12      # largest offset tried
DRIFT_FROM   = 2            # cycles skipped before the drift fit
RIPPLE_CYCLES = 4           # last cycles of the run at the balance
SAMPLE_AT    = 2.5e-9       # filter sampled this long after each reference edge
LOCK_STEP    = "20p"        # step limit of the lock runs
LOCK_TRTOL   = 1
GAIN_SPAN    = 0.05         # V, second gain point from vmid
GAIN_NEAR    = 0.025        # V, second pair about the lock voltage
TIMEOUT      = 1800
VECTORS      = ["v(ref_clk)", "v(div_clk)", "v(vctrl)", "v(xlpf.series)"]
COLUMNS      = ["ref", "div", "vctrl", "series"]
HELD         = ("xbias.", "xcp.", "xlpf.", "ibias_", "vmid", "vctrl") + common.TIMER_NODES


# ----------------------------------------------------------------------------
# Oscillator gain
# ----------------------------------------------------------------------------
def lock_band(centre):
    """Band that the band search takes for RATIO from every band at vmid."""
    return common.sequencer_band(centre, RATIO)


def second_point(vmid, rate):
    """Gain point GAIN_SPAN from vmid on the side where the band meets the target."""
    return round(vmid + (GAIN_SPAN if rate < TARGET_HZ else -GAIN_SPAN), 4)


def gain(header, netlist, folder, start, band, points):
    """Frequencies at `points` in one band, in decks side by side."""
    measured = common.run_split(header, netlist, folder, [(band, value) for value in points], start)
    return {value: measured[(band, value)] for value in points}


def lock_voltage(curve):
    """Control voltage for the target, ln f taken as linear between points.

    Beyond the points the end pair is extended.
    """
    values = sorted(curve)
    logs = np.log([curve[value] for value in values])
    if np.any(np.diff(logs) <= 0):
        raise ngspice.SimulationError("the band's frequency does not rise with vctrl")
    target = math.log(TARGET_HZ)
    index = int(np.clip(np.searchsorted(logs, target), 1, len(values) - 1))
    slope = (values[index] - values[index - 1]) / (logs[index] - logs[index - 1])
    return float(values[index - 1] + (target - logs[index - 1]) * slope)


# ----------------------------------------------------------------------------
# Lock deck
# ----------------------------------------------------------------------------
def lock_cells(netlist, folder):
    text = Path(netlist).read_text() + (ROOT / "spice" / "naiad_cp.sp").read_text()
    text += common.ring_mirrors((ROOT / "spice" / "naiad_ring.sp").read_text())
    path = Path(folder) / "lock_cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def clock(name, first):
    """250 MHz clock at `name` through two of the project's inverters."""
    return [f"V{name} {name}_src 0 PULSE(0 {{vdd}} {first - EDGE / 2:.6e} {EDGE:.3e} "
            f"{EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
            f"X{name}1 {name}_src {name}_bar vdrive 0 naiad_inv",
            f"X{name}2 {name}_bar {name} vdrive 0 naiad_inv",
            f"Cw_{name}_bar {name}_bar 0 {{cwire}}"]


def lock_top(band, offset=None):
    """Detector, pump, filter and bias with the V-to-I and ring mirrors as load.

    offset None gives the quiet copy for the operating point: clocks held
    low, the detector's outputs idle and the codes from ideal sources.
    """
    quiet = offset is None
    lines = ["Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}"]
    if quiet:
        lines += ["Vref_clk ref_clk 0 0", "Vdiv_clk div_clk 0 0",
                  "Vidle_up up 0 0", "Vidle_upb upb 0 {vdd}",
                  "Vidle_dn dn 0 0", "Vidle_dnb dnb 0 {vdd}"]
    else:
        lines += clock("ref_clk", FIRST_EDGE) + clock("div_clk", FIRST_EDGE + offset)
        lines.append("Xpfd ref_clk div_clk preset_en up upb dn dnb vdd 0 naiad_pfd")
    lines.append(common.driven("preset_en", [(0, 0)], quiet).rstrip())
    lines.append(common.driven("pd", [(0, 0)], quiet).rstrip())
    for bit in range(3):
        lines.append(common.driven(f"gear{bit}", [(0, NARROW_CODE >> bit & 1)], quiet).rstrip())
    for bit in range(4):
        lines.append(common.driven(f"band{bit}", [(0, band >> bit & 1)], quiet).rstrip())
    lines += [
        "Xbias  ibias_cp ibias_vi ibias_ring vmid pd vdd 0 naiad_bias",
        "Xcp    up upb dn dnb gear0 gear1 gear2 vctrl ibias_cp vdd 0 naiad_cp",
        "Xlpf   vctrl preset_en vmid vdd 0 naiad_lpf",
        "Xvi    vctrl itune ibias_vi pd vdd 0 naiad_vi",
        "Xring  band0 band1 band2 band3 itune ibias_ring pd ring_out vdd 0 naiad_ring_bias",
        "Xlogic div_clk logic_clk vdd 0 naiad_inv",
    ]
    nets = ["ibias_cp", "ibias_vi", "ibias_ring", "vmid", "up", "upb", "dn", "dnb", "vctrl",
            "itune", "ring_out", "ref_clk", "div_clk", "logic_clk", "preset_en", "pd"]
    nets += [f"gear{bit}" for bit in range(3)] + [f"band{bit}" for bit in range(4)]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in nets]
    return lines


def lock_start(header, cells, folder, band, vctrl):
    top = lock_top(band) + [f"Vhold vctrl 0 {vctrl:.6f}", f".ic v(xlpf.series)={vctrl:.6f}"]
    nodes, _ = common.operating_point(header, cells, top, folder, HELD)
    return nodes


def lock_deck(header, cells, band, start, offset, cycles):
    stop = FIRST_EDGE + cycles * REF_PERIOD
    lines = ["naiad-step detector, pump and filter in lock", f".include {header}",
             f".include {cells}", ""]
    lines += lock_top(band, offset)
    lines += common.ic_lines(start)
    lines += [
        ".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd}",
        "* The net charge a cycle is a few hundred attocoulombs, so the pump's",
        "* switching charge must be under step control. A trtol of 1 keeps the",
        "* steps at the edges small enough that the drift and the ripple no",
        "* longer move with them, and the rest of each cycle takes up to 20 ps.",
        f".option method=trap rshunt=1e10 chgtol=1e-16 trtol={LOCK_TRTOL}",
    ]
    lines += ngspice.transient_control(VECTORS, stop, LOCK_STEP)
    return "\n".join(lines) + "\n", stop


def secant(trials):
    """Offset of zero drift from the last two (offset, drift) pairs, and the slope."""
    (first, drift_first), (second, drift_second) = trials[-2:]
    if second == first or drift_second == drift_first:
        raise ngspice.SimulationError("the filter drift does not move with the offset")
    slope = (drift_second - drift_first) / (second - first)
    if slope <= 0:
        raise ngspice.SimulationError("a later divided edge does not charge the filter")
    balance = first - drift_first / slope
    if abs(balance) > SEARCH_SPAN:
        raise ngspice.SimulationError(f"the balance search left the span at {balance:g} s")
    return balance, slope


def filter_drift(waves, cycles):
    """Drift of the series node per cycle, sampled mid-cycle from DRIFT_FROM on."""
    times = FIRST_EDGE + SAMPLE_AT + REF_PERIOD * np.arange(DRIFT_FROM, cycles)
    times = times[times < waves["time"][-1]]
    return spur.drift_per_cycle(np.interp(times, waves["time"], waves["series"]))


def edge_offset(waves, vdd):
    """Median div_clk minus ref_clk rising edge at the detector's inputs."""
    ref = measure.edge_times(waves["time"], waves["ref"], vdd / 2, "rise")
    div = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    _, errors = measure.phase_errors(ref, div, REF_PERIOD)
    return float(np.median(errors))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def run_lock(header, cells, folder, band, start, offsets, cycles):
    decks = {name: lock_deck(header, cells, band, start, offset, cycles)
             for name, offset in offsets.items()}
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        jobs = {name: pool.submit(common.run_timed, deck, folder / name, TIMEOUT)
                for name, (deck, _) in decks.items()}
        for job in jobs.values():
            job.result()
    return {name: common.read_waves(folder / name, COLUMNS, decks[name][1]) for name in decks}


def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    began = time.monotonic()

    # band and gain about the lock voltage
    start = common.oscillator_start(header, netlist, folder / "settle")
    vmid = start[0]["vmid"]
    centre = common.band_centres(header, netlist, folder / "bands", start, vmid)
    band = lock_band(centre)
    print(f"band = {band}")
    common.confirm_band(band, centre, RATIO)
    print(f"cpu_band_s = {common.cpu_seconds():.0f}")

    # The gain pair comes from the point deck alone, as a frequency counted
    # by the band table's own deck is not read the same way.
    curve = gain(header, netlist, folder / "gain", start, band,
                 (vmid, second_point(vmid, centre[band])))
    vctrl = lock_voltage(curve)
    if not min(curve) < vctrl < max(curve):
        curve = gain(header, netlist, folder / "gain_near", start, band,
                     (round(vctrl - GAIN_NEAR, 4), round(vctrl + GAIN_NEAR, 4)))
        vctrl = lock_voltage(curve)
    low, high = sorted(curve)
    kvco = (curve[high] - curve[low]) / (high - low)
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")

    # balance offset by secant steps, the last run at the balance in lock
    cells = lock_cells(netlist, folder / "lock")
    held = lock_start(header, cells, folder / "lock" / "settle", band, vctrl)
    probes = run_lock(header, cells, folder / "lock", band, held,
                      {f"probe{index}": offset for index, offset in enumerate(PROBES)},
                      LOCK_CYCLES)
    trials = [(offset, filter_drift(probes[f"probe{index}"], LOCK_CYCLES))
              for index, offset in enumerate(PROBES)]
    balance, slope = secant(trials)
    for step in range(SEARCH_STEPS):
        name = f"search{step}"
        final = run_lock(header, cells, folder / "lock", band, held, {name: balance},
                         LOCK_CYCLES)[name]
        residual = filter_drift(final, LOCK_CYCLES)
        trials.append((balance, residual))
        if abs(residual / slope) < BALANCE_TOL:
            break
        balance, slope = secant(trials[-2:])
    else:
        raise ngspice.SimulationError(
            f"no balance within {BALANCE_TOL * 1e12:g} ps after {SEARCH_STEPS} steps")
    print(f"balance_offset_ps = {balance * 1e12:.3f}")
    print(f"input_offset_ps = {edge_offset(final, vdd) * 1e12:.3f}")
    print(f"residual_offset_ps = {-residual / slope * 1e12:.4f}")
    print(f"search_runs = {len(trials)}")

    # ripple and spur
    begin = FIRST_EDGE + (LOCK_CYCLES - RIPPLE_CYCLES) * REF_PERIOD - REF_PERIOD / 2
    amplitude = spur.tone_amplitude(final["time"], final["vctrl"], 1 / REF_PERIOD, begin,
                                    RIPPLE_CYCLES)
    window = (final["time"] >= begin) & (final["time"] <= begin + RIPPLE_CYCLES * REF_PERIOD)
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"ripple_pp_uv = {np.ptp(final['vctrl'][window]) * 1e6:.1f}")
    print(f"ref_spur_dbc = {spur.spur_dbc(kvco, amplitude, 1 / REF_PERIOD):.2f}")

    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"spur.py: {error}", file=sys.stderr)
        sys.exit(1)
