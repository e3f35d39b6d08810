#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py : oscillator band table and preset search
# ----------------------------------------------------------------------------
"""Measure every band of the ring with its V-to-I, bias and real loads."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from model import loop, ngspice, oscillator  # noqa: E402

import settle  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS       = range(16)
SPAN_LOW    = 0.15          # V, band edges and gain window
SPAN_MID    = 0.35
SPAN_HIGH   = 0.55
GAIN_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
EXTRA_LOW   = (0.0,)
EXTRA_HIGH  = ()            # vdd is added per corner
STEP        = "2p"          # 50 steps a cycle up to 10 GHz
SETTLE      = 0.4e-9        # ring start skipped before counting edges
MIN_EDGES   = 5             # the first and last two periods compared for drift
SLOWEST_HZ  = 1.2e9         # lowest band, 0 V, slow corner, with margin
BAND_RATIO  = 2.7           # highest band over lowest, least over corners
PRESET_STEP = "1p"
PRESET_TOL  = 0.5e-3        # V, half the required 1 mV
WORKERS     = 2
LOAD_CAP    = "20f"         # tile clock buffer
SENSED      = ("vsense_vi", "vsense_ring")
HELD        = ("xbias.", "bias_", "ibias_", "vmid") + settle.TIMER_NODES


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def defined_cells(path):
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def corner_vdd(header):
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.I)
    if not match:
        raise ngspice.SimulationError(f"{header}: no vdd parameter")
    return float(match.group(1))


def load_lines(netlist):
    """Loads on the ring output: the output buffer and the divider's first cell.

    The ring sees only the first 2/3 cell of the divider, so the rest of the
    divider is left out of the sweep.
    """
    cells = defined_cells(netlist)
    includes = []
    if "naiad_outbuf" not in cells:
        includes.append(ROOT / "spice" / "naiad_outbuf.sp")
    lines = ["Xoutbuf out clk_out vdd 0 naiad_outbuf",
             f"Cload   clk_out 0 {LOAD_CAP}",
             "Xdiv23  out 0 vdd div_out mod_out vdd 0 naiad_div23",
             "Cw_div_out div_out 0 {cwire}",
             "Cw_mod_out mod_out 0 {cwire}"]
    return includes, lines


def top_lines(vdd, quiet=False):
    """Bias, V-to-I and ring; quiet cuts the ring to its mirrors."""
    ring = "naiad_ring_bias" if quiet else "naiad_ring"
    lines = [
        f"Vdd   vdd   0 {vdd}",
        "Vctrl vctrl 0 0.35",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += [
        "* Unused bias output parked on a source so its mirror stays in saturation",
        "Xbias       ibias_cp bias_vi bias_ring vmid 0 vdd 0 naiad_bias",
        "Vpark_cp    ibias_cp  0 0.3",
        "Vsense_vi   bias_vi   ibias_vi   0",
        "Vsense_ring bias_ring ibias_ring 0",
        "Xvi   vctrl itune ibias_vi 0 vdd 0 naiad_vi",
        f"Xring band0 band1 band2 band3 itune ibias_ring out vdd 0 {ring}",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("bias_vi", "bias_ring", "ibias_vi", "ibias_ring", "itune", "out",
                          "vmid")]
    return lines


def operating_point(header, netlist, folder):
    """Settled bias and V-to-I at vctrl = 0.35 V, band 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "settle_cells.sp"
    cells.write_text(Path(netlist).read_text()
                     + settle.ring_mirrors((ROOT / "spice" / "naiad_ring.sp").read_text()))
    top = top_lines(corner_vdd(header), quiet=True)
    nodes, currents = settle.operating_point(header, cells, top, folder, HELD)
    return nodes, {name: currents[name] for name in SENSED}


def deck_head(header, netlist, vdd, start):
    includes, loads = load_lines(netlist)
    lines = [
        "vco oscillator with its loads",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_ring.sp'}",
    ]
    lines += [f".include {path}" for path in includes]
    lines += [""] + top_lines(vdd) + loads
    lines += [
        "",
        "* The bias nodes are held at their settled values while the operating",
        "* point is found, since the reference has a second, dead state. The",
        "* ring's nodes alternate so it starts at once.",
        "* The bypass timers' latch nodes are held at their settled rail as well.",
        "* Left free, they stopped gmin stepping at ff, and where source stepping",
        "* failed as well the operating point ran into NaN on every node.",
    ]
    lines += settle.ic_lines(start)
    lines.append(settle.ring_start_ic("xring", vdd))
    lines += [
        "* A 10 Gohm shunt on every node lets the operating point converge at ff,",
        "* where it ran into NaN with the ring in the deck.",
        ".option method=trap rshunt=1e10",
        "",
        ".control",
    ]
    return lines


def point_lines(band, vctrl, vdd, step, stop, data):
    lines = [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [
        f"alter vctrl dc={vctrl:.6f}",
        f"tran {step} {stop:.4g} 0 {step}",
        f"wrdata {data} v(out) " + " ".join(f"i({name})" for name in SENSED),
    ]
    return lines


def stop_time(band):
    """Run length that holds MIN_EDGES edges of the band's slowest point."""
    slowest = SLOWEST_HZ * BAND_RATIO ** (band / max(BANDS))
    return SETTLE + (MIN_EDGES + 0.5) / slowest


def data_name(band, vctrl):
    return f"band{band:02d}_v{round(vctrl * 1e4):04d}.txt"


def point_figures(waves, vdd, final):
    """Frequency, drift between first and last window, least bias share."""
    edges = oscillator.rising_crossings(waves["time"], waves["out"], vdd / 2)
    edges = edges[edges >= SETTLE]
    if edges.size < MIN_EDGES:
        raise ValueError(f"only {edges.size} rising crossings after {SETTLE:g} s")
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    # The divider's first cell loads every other ring period, so periods
    # alternate by about 0.3 % and are compared in pairs.
    drift = (edges[2] - edges[0]) / (edges[-1] - edges[-3]) - 1
    share = min(np.interp(edges[0], waves["time"], waves[name]) / final[name] for name in SENSED)
    return freq, drift, share


def run_points(header, netlist, folder, points, start, step=STEP, name="sweep",
               details=None):
    """Run (band, vctrl) points in one deck, return {point: frequency}.

    start is (node voltages, settled sense currents). details, when given,
    collects (drift, bias share) for each point.
    """
    folder = Path(folder)
    vdd = corner_vdd(header)
    nodes, final = start
    lines = deck_head(header, netlist, vdd, nodes)
    for band, vctrl in points:
        lines += point_lines(band, vctrl, vdd, step, stop_time(band), data_name(band, vctrl))
    lines += ["echo naiad_run_complete", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, name=name)

    result = {}
    for band, vctrl in points:
        waves = ngspice.read_wrdata(folder / data_name(band, vctrl), ["out", *SENSED])
        try:
            freq, drift, share = point_figures(waves, vdd, final)
        except ValueError as error:
            raise ngspice.SimulationError(
                f"band {band} at {vctrl:.3f} V: {error}") from error
        result[(band, vctrl)] = freq
        if details is not None:
            details[(band, vctrl)] = (drift, share)
    return result


def run_split(header, netlist, folder, points, start, workers=WORKERS, **options):
    """Share the points between decks run side by side, one a worker."""
    groups = [points[index::workers] for index in range(workers)]
    groups = [group for group in groups if group]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_points, header, netlist, Path(folder) / f"part{index}",
                            group, start, **options)
                for index, group in enumerate(groups)]
        result = {}
        for job in jobs:
            result.update(job.result())
    return result


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def band_table(header, netlist, folder, start, details=None):
    """Frequencies of every band at every control point, 0 V to vdd."""
    vdd = corner_vdd(header)
    vctrl = sorted(set(EXTRA_LOW + GAIN_POINTS + EXTRA_HIGH + (vdd,)))
    points = [(band, value) for band in BANDS for value in vctrl]
    measured = run_split(header, netlist, folder, points, start, details=details)
    table = {band: [measured[(band, value)] for value in vctrl] for band in BANDS}
    return vctrl, table


def figures(vctrl, table):
    vctrl = list(vctrl)
    low, mid, high = (vctrl.index(value) for value in (SPAN_LOW, SPAN_MID, SPAN_HIGH))
    edges = {band: (table[band][low], table[band][high]) for band in table}
    cover = oscillator.coverage(edges)
    kvco_min, kvco_max = oscillator.gain_range(vctrl, table, SPAN_LOW, SPAN_HIGH)
    kvco_full, _ = oscillator.gain_range(vctrl, table, vctrl[0], vctrl[-1])
    result = {
        "fmin_ghz": cover["fmin"] / 1e9,
        "fmax_ghz": cover["fmax"] / 1e9,
        "overlap_min_pct": cover["overlap_min_pct"],
        "span_min_pct": cover["span_min_pct"],
        "kvco_min": kvco_min,
        "kvco_max": kvco_max,
        "kvco_min_full": kvco_full,
    }
    for band in sorted(table):
        for index, tag in ((low, "f015"), (mid, "f035"), (high, "f055")):
            result[f"band{band:02d}_{tag}_ghz"] = table[band][index] / 1e9
    return result


# ----------------------------------------------------------------------------
# Preset search
# ----------------------------------------------------------------------------
def find_preset(header, netlist, folder, target_hz, start, vmid):
    """Band and control voltage that give target_hz, vctrl within 1 mV.

    The band is the one whose frequency at vmid lies nearest the target, as
    the band search chooses it. Returns the band, the control voltage and
    every (vctrl, frequency) measured in that band.
    """
    folder = Path(folder)
    at_vmid = run_split(header, netlist, folder / "bands",
                        [(band, vmid) for band in BANDS], start)
    band = min(BANDS, key=lambda code: abs(np.log(at_vmid[(code, vmid)] / target_hz)))
    measured = run_split(header, netlist, folder / "edges",
                         [(band, SPAN_LOW), (band, SPAN_HIGH)], start)
    measured[(band, vmid)] = at_vmid[(band, vmid)]
    curve = {vctrl: freq for (_, vctrl), freq in measured.items()}
    if not curve[SPAN_LOW] <= target_hz <= curve[SPAN_HIGH]:
        raise ngspice.SimulationError(
            f"band {band} spans {curve[SPAN_LOW] / 1e9:.4f} to {curve[SPAN_HIGH] / 1e9:.4f} GHz, "
            f"not {target_hz / 1e9:.4f} GHz")

    # Illinois false position on ln f, which is nearly linear in vctrl
    low, high = SPAN_LOW, SPAN_HIGH
    error_low = np.log(curve[low] / target_hz)
    error_high = np.log(curve[high] / target_hz)
    vctrl, side = None, 0
    for trial in range(12):
        guess = low - error_low * (high - low) / (error_high - error_low)
        if vctrl is not None and abs(guess - vctrl) < PRESET_TOL / 2:
            return band, round(float(guess), 4), curve
        vctrl = round(float(guess), 5)
        freq = run_points(header, netlist, folder / f"trial{trial}", [(band, vctrl)], start,
                          step=PRESET_STEP)[(band, vctrl)]
        curve[vctrl] = freq
        error = np.log(freq / target_hz)
        if abs(error) < 1e-4:
            return band, round(vctrl, 4), curve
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
            return band, round(vctrl, 4), curve
    raise ngspice.SimulationError(f"preset search for {target_hz:g} Hz did not converge")


# ----------------------------------------------------------------------------
# Band table file
# ----------------------------------------------------------------------------
def write_table(run, path):
    """Band table of a finished vco run as CSV, band by row, vctrl by column.

    The logic bench and the model read these tables from tests/cases.
    """
    run = Path(run)
    vdd = corner_vdd(run / "header.spice")
    points = {}
    for data in sorted(run.glob("part*/band*_v*.txt")):
        match = re.fullmatch(r"band(\d\d)_v(\d{4})\.txt", data.name)
        if not match:
            continue
        waves = ngspice.read_wrdata(data, ["out", *SENSED])
        freq = oscillator.frequency(waves["time"], waves["out"], vdd / 2, SETTLE)
        points[(int(match.group(1)), int(match.group(2)) / 1e4)] = freq
    vctrl = sorted({value for _, value in points})
    bands = sorted({band for band, _ in points})
    if bands != list(BANDS) or len(points) != len(bands) * len(vctrl):
        raise ngspice.SimulationError(f"{run}: incomplete band table ({len(points)} points)")
    table = {band: [points[(band, value)] for value in vctrl] for band in bands}
    loop.Oscillator(vctrl, table).to_csv(
        path, f"band table of the vco bench at {run.name}, written by benches/vco.py --table")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--table":
        write_table(sys.argv[2], sys.argv[3])
        return
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = operating_point(header, netlist, folder / "settle")
    details = {}
    vctrl, table = band_table(header, netlist, folder, start, details)
    for name, value in figures(vctrl, table).items():
        print(f"{name} = {value:.5g}")

    # settled start
    drifts = [abs(drift) for drift, _ in details.values()]
    shares = [share for _, share in details.values()]
    print(f"freq_drift_max_pct = {100 * max(drifts):.4f}")
    print(f"bias_share_min_pct = {100 * min(shares):.3f}")
    for name, current in start[1].items():
        print(f"op_{name.removeprefix('vsense_')}_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
