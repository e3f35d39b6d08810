#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# preset.py : filter preset to vmid from each rail
# ----------------------------------------------------------------------------
"""Bias, detector, pump and filter while preset_en ties vctrl to vmid.

vctrl and the filter's series node start together at 0 V or at vdd. The
bias starts either settled, as for a band change, or from power-down,
released 64 reference cycles before preset_en rises, as at start-up.
vctrl is judged at the sequencer's wait before counting. The settled
starts also run on to the release that follows a band change, where the
series node is judged. Start-up holds the preset through the band search.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from model import measure, ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_PERIOD   = 4e-9
FB_PERIOD    = 3.6e-9       # divided clock off frequency, so edges slide
HOLD_CYCLES  = 16           # sequencer's wait before counting
RELEASE      = 256          # preset hold of a band change, PRESET_HOLD at reset
WAKE_CYCLES  = 64           # bias wake-up after pd release
TOLERANCE    = 5e-3         # V, counting may start within this of vmid
EDGE         = 20e-12
PD_FALL      = 1e-9
PRESET_AT    = 2e-9         # settled bias
CLOCKS_AFTER = 1e-9         # first clock edges after preset_en
GEAR         = 4            # fast gear, in which the preset is released
STEP         = "50p"
CASES        = ("settled_low", "settled_high", "wake_low", "wake_high")
VECTORS      = ["v(preset_en)", "v(vctrl)", "v(vmid)", "v(xlpf.series)", "v(up)", "v(dn)"]
COLUMNS      = ["preset_en", "vctrl", "vmid", "series", "up", "dn"]
CELLS        = ("naiad_cp",)
# The pump's own nodes are left to the operating point: with vctrl at vdd the
# servo cannot reach its balance, and source_bias slid 6 mV in 100 ns at ss.
SETTLED      = ("xbias.", "xvi.", "ibias_", "vmid", "itune")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def driven(name, levels):
    """A logic input through the project's own inverter; levels is [(time, bit)]."""
    points = []
    for index, (at, bit) in enumerate(levels):
        value = "0" if bit else "{vdd}"
        if index:
            points.append(f"{at:.6e} {previous}")
            at += EDGE
        points.append(f"{at:.6e} {value}")
        previous = value
    return [f"V{name} {name}_src 0 PWL({' '.join(points)})",
            f"X{name} {name}_src {name} vdrive 0 naiad_inv"]


def clock(name, start, period):
    """A clock through the project's own inverter, first rising edge at start."""
    return [f"V{name} {name}_src 0 PULSE({{vdd}} 0 {start:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{period / 2 - EDGE:.6e} {period:.6e})",
            f"X{name} {name}_src {name} vdrive 0 naiad_inv"]


def timing(case):
    """pd fall (None when the bias starts settled) and preset_en rise."""
    if case.startswith("wake"):
        return PD_FALL, PD_FALL + WAKE_CYCLES * REF_PERIOD
    return None, PRESET_AT


def release_of(case):
    """Preset length judged in a case, None where the search outlasts it."""
    return RELEASE * REF_PERIOD if case.startswith("settled") else None


def run_after(case):
    """Run length after preset_en: three cycles past the hold or the release.

    The settling window closes two cycles past the hold, and preset_en
    rises a driver delay after its source.
    """
    release = release_of(case)
    return 3 * REF_PERIOD + (HOLD_CYCLES * REF_PERIOD if release is None else release)


def top_lines(case, quiet=False):
    """The blocks and their drivers; quiet holds every input from an ideal source.

    The quiet copy leaves the detector out and holds its outputs idle, for
    the operating-point run, whose zero start stalled at the drivers.
    """
    pd_fall, preset_at = timing(case)
    lines = ["Vdd    vdd    0 {vdd}", "Vdrive vdrive 0 {vdd}"]
    if quiet:
        lines += ["Vpd pd 0 0", "Vpreset_en preset_en 0 0"]
        lines += [f"Vgear{bit} gear{bit} 0 {'{vdd}' if GEAR >> bit & 1 else 0}"
                  for bit in range(3)]
        lines += ["Vidle_up up 0 0", "Vidle_upb upb 0 {vdd}",
                  "Vidle_dn dn 0 0", "Vidle_dnb dnb 0 {vdd}"]
    else:
        pd_levels = [(0, 0)] if pd_fall is None else [(0, 1), (pd_fall, 0)]
        lines += driven("pd", pd_levels)
        lines += driven("preset_en", [(0, 0), (preset_at, 1)])
        for bit in range(3):
            lines += driven(f"gear{bit}", [(0, GEAR >> bit & 1)])
        # The clocks start once preset_en holds the detector, so vctrl leaves
        # its rail only through the preset gate.
        lines += clock("ref_clk", preset_at + CLOCKS_AFTER, REF_PERIOD)
        lines += clock("div_clk", preset_at + CLOCKS_AFTER + REF_PERIOD / 4, FB_PERIOD)
        lines += ["Xpfd   ref_clk div_clk preset_en up upb dn dnb vdd 0 naiad_pfd"]
    lines += [
        "Xbias  ibias_cp ibias_vi ibias_ring vmid pd vdd 0 naiad_bias",
        "Xcp    up upb dn dnb gear0 gear1 gear2 vctrl ibias_cp vdd 0 naiad_cp",
        "Xlpf   vctrl preset_en vmid vdd 0 naiad_lpf",
        "Xvi    vctrl itune ibias_vi pd vdd 0 naiad_vi",
        "* the ring's tuning and floor diodes",
        f"Nitune_load itune      itune      vdd vdd pmos_slvt nfin=588 l=42n {common.junctions(588)} "
        "delvtrand={mm*mmsig1/sqrt(588)*agauss(0,1,1)}",
        f"Nfloor_load ibias_ring ibias_ring 0   0   nmos_slvt nfin=4  l=42n {common.junctions(4)} "
        "delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}",
    ]
    nets = ("ibias_cp", "ibias_vi", "ibias_ring", "vmid", "up", "upb", "dn", "dnb", "vctrl",
            "itune", "pd", "preset_en", "gear0", "gear1", "gear2")
    if not quiet:
        nets += ("ref_clk", "div_clk")
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in nets]
    return lines


def preset_deck(header, cells, case, start, rail, vdd):
    _, preset_at = timing(case)
    stop = preset_at + run_after(case)
    lines = [f"naiad-step preset, {case}", f".include {header}", f".include {cells}", ""]
    lines += top_lines(case)
    lines += ["", "* settled bias, filter at the rail, detector in reset"]
    lines += common.ic_lines(start)
    lines += [
        f".ic v(vctrl)={rail:.4f} v(xlpf.series)={rail:.4f}",
        f".ic v(xpfd.up_pre)={vdd:.4f} v(xpfd.dn_pre)={vdd:.4f}",
        "* The preset gate opening onto a rail stalls the step unless chgtol",
        "* brings the bias cell's attofarad nodes under step control.",
        ".option method=trap chgtol=1e-18 rshunt=1e10",
        ".control",
        f"save {' '.join(VECTORS)}",
        f"tran 1p {stop:.6e} 0 {STEP}",
        f"wrdata waves.txt {' '.join(VECTORS)}",
        "rusage all",
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def preset_cells(netlist, folder):
    text = Path(netlist).read_text()
    for cell in CELLS:
        text += (ROOT / "spice" / f"{cell}.sp").read_text()
    path = Path(folder) / "preset_cells.sp"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def preset_figures(waves, vdd, tolerance=TOLERANCE, hold=HOLD_CYCLES * REF_PERIOD,
                   release=RELEASE * REF_PERIOD):
    """Settling time and errors of one run, in s and V.

    settle is the time from preset_en's rise until vctrl stays within
    tolerance of vmid, both read up to two cycles past hold, or None when
    vctrl is outside there. error is |vctrl - vmid| after hold, series is
    |series - vmid| after release (None when release is None), and pulses
    counts the detector's up and down pulses over the run.
    """
    time_axis = np.asarray(waves["time"], dtype=float)
    rises = measure.edge_times(time_axis, waves["preset_en"], vdd / 2, "rise")
    if rises.size != 1:
        raise ValueError(f"preset_en rose {rises.size} times, expected once")
    start = float(rises[0])
    close = start + hold + 2 * REF_PERIOD
    end = close if release is None else max(close, start + release)
    if time_axis[-1] < end:
        raise ValueError(f"the run ends {(time_axis[-1] - start) * 1e9:.2f} ns after preset_en,"
                         f" before the {(end - start) * 1e9:.0f} ns hold")
    vctrl, vmid, series = (np.asarray(waves[name], dtype=float)
                           for name in ("vctrl", "vmid", "series"))
    if not all(np.all(np.isfinite(wave)) for wave in (vctrl, vmid, series)):
        raise ValueError("a waveform holds a value that is not finite")

    # vmid drifts over the release, so settling is judged up to the hold alone
    inside = (time_axis >= start) & (time_axis <= close)
    error = np.abs(vctrl - np.interp(close, time_axis, vmid))
    outside = np.flatnonzero(inside & (error > tolerance))
    if outside.size == 0:
        settled = 0.0
    elif outside[-1] == np.flatnonzero(inside)[-1]:
        settled = None
    else:
        last = outside[-1]
        t0, t1 = time_axis[last], time_axis[last + 1]
        e0, e1 = error[last], error[last + 1]
        settled = float(t0 + (e0 - tolerance) * (t1 - t0) / (e0 - e1)) - start

    at = start + hold
    pulses = sum(measure.edge_times(time_axis, waves[name], vdd / 2, "rise").size
                 for name in ("up", "dn"))
    return {
        "pulses": int(pulses),
        "settle": settled,
        "error": float(abs(np.interp(at, time_axis, vctrl) - np.interp(at, time_axis, vmid))),
        "series": None if release is None else
                  float(abs(np.interp(start + release, time_axis, series)
                            - np.interp(start + release, time_axis, vmid))),
        "vmid": float(vmid[-1]),
        "window": float(close - start),
    }


def worst(results, key):
    """Case and value of the largest figure; None (unsettled) counts as largest.

    Ties keep the case listed first.
    """
    if not results:
        raise ValueError("no case to compare")
    def rank(name):
        value = results[name][key]
        return (value is None, -np.inf if value is None else value)
    best = None
    for name in results:
        if best is None or rank(name) > rank(best):
            best = name
    return best, results[best][key]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_case(header, cells, folder, case, vdd):
    folder = Path(folder) / case
    rail = vdd if case.endswith("high") else 0.0
    start = {}
    if case.startswith("settled"):
        top = top_lines(case, quiet=True) + [f"Vhold vctrl 0 {rail:.4f}"]
        start, _ = common.operating_point(header, cells, top, folder / "settle", SETTLED)
    deck, stop = preset_deck(header, cells, case, start, rail, vdd)
    ngspice.run(deck, folder, timeout=1800)
    waves = ngspice.read_wrdata(folder / "waves.txt", COLUMNS)

    # ngspice repeats a time point at breakpoints: keep the later sample
    keep = np.append(np.diff(waves["time"]) > 0, True)
    waves = {name: wave[keep] for name, wave in waves.items()}
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{case}: the run stopped at {waves['time'][-1]:.4e} s")
    return preset_figures(waves, vdd, release=release_of(case))


def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    began = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    cells = preset_cells(netlist, folder)

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        futures = {case: pool.submit(run_case, header, cells, folder, case, vdd)
                   for case in CASES}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (ngspice.SimulationError, ValueError, OSError) as error:
                failures.append(f"{case}: {error}")

    hold = HOLD_CYCLES * REF_PERIOD
    late = unsettled = 0
    for case, figures in results.items():
        settled = figures["settle"]
        if settled is None or settled > hold:
            late += 1
        if figures["series"] is not None and figures["series"] > TOLERANCE:
            unsettled += 1
        shown = figures["window"] if settled is None else settled
        print(f"settle_ns_{case} = {shown * 1e9:.3f}")
        print(f"settled_{case} = {0 if settled is None else 1}")
        print(f"final_error_mv_{case} = {figures['error'] * 1e3:.3f}")
        if figures["series"] is not None:
            print(f"series_error_mv_{case} = {figures['series'] * 1e3:.3f}")
        print(f"vmid_v_{case} = {figures['vmid']:.5f}")
        print(f"detector_pulses_{case} = {figures['pulses']}")
    if results:
        case, value = worst(results, "settle")
        print(f"settle_ns = {(results[case]['window'] if value is None else value) * 1e9:.3f}")
        print(f"final_error_mv = {worst(results, 'error')[1] * 1e3:.3f}")
        released = {case: figures for case, figures in results.items()
                    if figures["series"] is not None}
        if released:
            print(f"series_error_mv = {worst(released, 'series')[1] * 1e3:.3f}")
        print(f"late_presets = {late}")
        print(f"late_releases = {unsettled}")
        print(f"detector_pulses = {sum(figures['pulses'] for figures in results.values())}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"preset.py: {error}", file=sys.stderr)
        sys.exit(1)
