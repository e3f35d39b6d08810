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

import numpy as np  # noqa: E402

from model import ngspice, oscillator  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS       = range(16)
SPAN_LOW    = 0.15          # V, band edges and gain window
SPAN_MID    = 0.35
SPAN_HIGH   = 0.55
GAIN_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
EXTRA_LOW   = (0.0, 0.075)
EXTRA_HIGH  = (0.625,)      # vdd is added per corner
STEP        = "2p"          # 50 steps a cycle up to 10 GHz
STOP        = 6e-9
SETTLE      = 1.5e-9        # start-up skipped before counting edges
PRESET_STEP = "1p"
PRESET_STOP = 12e-9
PRESET_TOL  = 0.5e-3        # V, half the required 1 mV
WORKERS     = 2
LOAD_CAP    = "20f"         # tile clock buffer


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
    """Loads on the ring output, the real cells wherever they can be run."""
    cells = defined_cells(netlist)
    lines, includes = [], []
    outbuf = ROOT / "spice" / "naiad_outbuf.sp"
    if "naiad_outbuf" in cells or outbuf.is_file():
        if "naiad_outbuf" not in cells:
            includes.append(outbuf)
        lines += ["Xoutbuf out clk_out vdd 0 naiad_outbuf", f"Cload clk_out 0 {LOAD_CAP}"]
    else:
        lines.append("Xload1 0 vdd out load1 INVx1_ASAP7_75t_R")
    # Only the first 2/3 cell of the divider is placed. The whole divider with its
    # flops takes about a minute a point, which would put the sweep near an hour.
    if "naiad_div23" in cells:
        lines.append("Xdiv23 out 0 vdd div_out mod_out vdd 0 naiad_div23")
    else:
        lines.append("Xload2 0 vdd out load2 INVx1_ASAP7_75t_R")
    return includes, lines


def bias_lines(netlist):
    if "naiad_bias" in defined_cells(netlist):
        # Unused bias outputs are parked on a source so their mirrors stay in saturation.
        return ["Xbias ibias_cp ibias_amp ibias_vi ibias_ring vmid 0 vdd 0 naiad_bias",
                "Vpark_cp  ibias_cp  0 0.3",
                "Vpark_amp ibias_amp 0 0.3"]
    return ["Ivi   vdd ibias_vi   20u",
            "Iring vdd ibias_ring 20u"]


def wire_lines():
    return [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibias_vi", "ibias_ring", "itune", "out")]


def deck_head(header, netlist, vdd):
    includes, loads = load_lines(netlist)
    lines = [
        "vco oscillator with its loads",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_ring.sp'}",
    ]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"Vdd   vdd   0 {vdd}",
        "Vctrl vctrl 0 0.35",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += bias_lines(netlist)
    lines += [
        "Xvi   vctrl itune ibias_vi vdd 0 naiad_vi",
        "Xring band0 band1 band2 band3 itune ibias_ring out vdd 0 naiad_ring",
    ]
    lines += loads
    lines += wire_lines()
    lines += [
        "",
        "* Every run starts from zero with uic, because the operating point with the",
        "* divider's flops attached did not converge. The first edges are skipped.",
        ".ic v(xring.ring1)=0",
        "* chgtol brings the small inner nodes of the bias cell and the kit cells",
        "* under step control: at the default, and at 1e-16, the zero start stopped",
        "* at ff with a time step too small.",
        ".option method=trap chgtol=1e-18",
        "",
        ".control",
    ]
    return lines


def point_lines(band, vctrl, vdd, step, stop, data):
    lines = [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [
        f"alter vctrl dc={vctrl:.6f}",
        f"tran {step} {stop:.4g} 0 {step} uic",
        f"wrdata {data} v(out)",
    ]
    return lines


def data_name(band, vctrl):
    return f"band{band:02d}_v{round(vctrl * 1e4):04d}.txt"


def run_points(header, netlist, folder, points, step=STEP, stop=STOP, name="sweep"):
    """Run (band, vctrl) points in one deck, return {point: frequency}."""
    folder = Path(folder)
    vdd = corner_vdd(header)
    lines = deck_head(header, netlist, vdd)
    for band, vctrl in points:
        lines += point_lines(band, vctrl, vdd, step, stop, data_name(band, vctrl))
    lines += ["echo naiad_run_complete", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, name=name)

    result = {}
    for band, vctrl in points:
        waves = ngspice.read_wrdata(folder / data_name(band, vctrl), ["out"])
        try:
            result[(band, vctrl)] = oscillator.frequency(
                waves["time"], waves["out"], vdd / 2, SETTLE)
        except ValueError as error:
            raise ngspice.SimulationError(
                f"band {band} at {vctrl:.3f} V: {error}") from error
    return result


def run_split(header, netlist, folder, points, **options):
    """Share the points between WORKERS decks run side by side."""
    groups = [points[index::WORKERS] for index in range(WORKERS)]
    groups = [group for group in groups if group]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_points, header, netlist, Path(folder) / f"part{index}",
                            group, **options)
                for index, group in enumerate(groups)]
        result = {}
        for job in jobs:
            result.update(job.result())
    return result


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def band_table(header, netlist, folder):
    """Frequencies of every band at every control point, 0 V to vdd."""
    vdd = corner_vdd(header)
    vctrl = sorted(set(EXTRA_LOW + GAIN_POINTS + EXTRA_HIGH + (vdd,)))
    points = [(band, value) for band in BANDS for value in vctrl]
    measured = run_split(header, netlist, folder, points)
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
def find_preset(header, netlist, folder, target_hz):
    """Band and control voltage that give target_hz, vctrl within 1 mV."""
    folder = Path(folder)
    points = [(band, value) for band in BANDS for value in (SPAN_LOW, SPAN_HIGH)]
    measured = run_split(header, netlist, folder / "bands", points)
    edges = {band: (measured[(band, SPAN_LOW)], measured[(band, SPAN_HIGH)]) for band in BANDS}
    band = oscillator.nearest_band(edges, target_hz)
    if band is None:
        raise ngspice.SimulationError(f"no band holds {target_hz / 1e9:.4f} GHz")

    # Illinois false position on ln f, which is nearly linear in vctrl
    low, high = SPAN_LOW, SPAN_HIGH
    error_low = np.log(edges[band][0] / target_hz)
    error_high = np.log(edges[band][1] / target_hz)
    vctrl, side = None, 0
    for trial in range(12):
        guess = low - error_low * (high - low) / (error_high - error_low)
        if vctrl is not None and abs(guess - vctrl) < PRESET_TOL / 2:
            return band, round(float(guess), 4)
        vctrl = guess
        freq = run_points(header, netlist, folder / f"trial{trial}", [(band, vctrl)],
                          step=PRESET_STEP, stop=PRESET_STOP)[(band, vctrl)]
        error = np.log(freq / target_hz)
        if abs(error) < 1e-4:
            return band, round(float(vctrl), 4)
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
            return band, round(float(vctrl), 4)
    raise ngspice.SimulationError(f"preset search for {target_hz:g} Hz did not converge")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vctrl, table = band_table(header, netlist, folder)
    for name, value in figures(vctrl, table).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
