#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py : oscillator band edges and band table
# ----------------------------------------------------------------------------
"""Measure every band of the ring with its V-to-I, bias and real loads.

Each band is run at the edges of the tuning window, 0.15 and 0.55 V, which
give the range and overlap rows. The local Kvco/f is left to the model bench,
which measures whole curves of the bands that it uses. With NAIAD_VCO_TABLE=1
the bench runs every band at every control point from 0 V to vdd as a band
table for tests/cases (make band-table).

A window-edge run is just long enough for MIN_EDGES rising edges at the
frequency of its guide, a slower point measured before it: the next lower
band at the same control voltage, or band 0 at 0.15 V for band 0 at 0.55 V.
The runs therefore go one after another up the bands, the first at
SLOWEST_HZ.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import loop, ngspice, oscillator  # noqa: E402

import common  # noqa: E402

TABLE_SWITCH = "NAIAD_VCO_TABLE"
# The ring starts from alternating nodes, so its first rising edge comes
# about half a period in (0.47 to 0.55 of one in the tt and ff runs) and every
# period after it is steady. Counting starts there, and five guide periods
# hold the fifth edge, which comes about 4.5 periods in.
RUN_PERIODS  = 5.0


# ----------------------------------------------------------------------------
# Control points
# ----------------------------------------------------------------------------
def table_mode():
    text = os.environ.get(TABLE_SWITCH, "")
    if text not in ("", "0", "1"):
        raise ValueError(f"{TABLE_SWITCH} = {text!r}, expected 0 or 1")
    return text == "1"


def table_points(vdd):
    """Every control point of the band table, 0 V to vdd."""
    return sorted(set(common.EXTRA_LOW + common.GAIN_POINTS + common.EXTRA_HIGH + (vdd,)))


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------
def guide(band, vctrl):
    """Point whose frequency sets the run length of (band, vctrl), or None."""
    if band > 0:
        return band - 1, vctrl
    if vctrl != common.SPAN_LOW:
        return 0, common.SPAN_LOW
    return None


def rounds(bands, vctrl):
    """Points in runs that follow one another, each after its guide's run."""
    waiting = [(band, value) for band in bands for value in vctrl]
    done, order = set(), []
    while waiting:
        ready = [point for point in waiting if guide(*point) is None or guide(*point) in done]
        if not ready:
            raise ValueError(f"no guide measured for {waiting}")
        order.append(ready)
        done.update(ready)
        waiting = [point for point in waiting if point not in done]
    return order


def stop_after(freq):
    """Run length that holds MIN_EDGES rising edges at freq or above.

    It is rounded up to a whole picosecond, which the deck prints exactly.
    """
    if not freq > 0:
        raise ValueError(f"no run length for a frequency of {freq} Hz")
    return math.ceil(RUN_PERIODS / freq / 1e-12 - 1e-6) * 1e-12


def edge_figures(waves, vdd, final, stop):
    """Frequency, drift and least bias share over the first MIN_EDGES edges.

    Exactly MIN_EDGES - 1 periods are counted, an even number, so the
    alternation that the divider's load leaves on the periods cancels.
    """
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
    edges = oscillator.rising_crossings(waves["time"], waves["out"], vdd / 2)
    edges = edges[:common.MIN_EDGES]
    if edges.size < common.MIN_EDGES:
        raise ValueError(f"only {edges.size} rising crossings")
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    drift = (edges[2] - edges[0]) / (edges[-1] - edges[-3]) - 1
    share = min(np.interp(edges[0], waves["time"], waves[name]) / final[name]
                for name in common.SENSED)
    return freq, drift, share


def window_edges(header, netlist, folder, start, details):
    """Frequencies of every band at SPAN_LOW and SPAN_HIGH, one run a round."""
    folder = Path(folder)
    vdd = common.corner_vdd(header)
    nodes, final = start
    vctrl = [common.SPAN_LOW, common.SPAN_HIGH]
    measured = {}
    for index, points in enumerate(rounds(common.BANDS, vctrl)):
        # run lengths from the guides
        stops = {}
        for point in points:
            leader = guide(*point)
            stops[point] = stop_after(common.SLOWEST_HZ if leader is None else measured[leader])
        lines = common.deck_head(header, netlist, vdd, nodes)
        for band, value in points:
            lines += common.point_lines(band, value, vdd, common.STEP, stops[(band, value)],
                                        common.data_name(band, value))
        lines += ["echo naiad_run_complete", ".endc", ".end", ""]
        ngspice.run("\n".join(lines), folder, name=f"round{index:02d}")

        # figures of the round
        for band, value in points:
            waves = ngspice.read_wrdata(folder / common.data_name(band, value),
                                        ["out", *common.SENSED])
            try:
                freq, drift, share = edge_figures(waves, vdd, final, stops[(band, value)])
            except ValueError as error:
                raise ngspice.SimulationError(
                    f"band {band} at {value:.3f} V: {error}") from error
            measured[(band, value)] = freq
            details[(band, value)] = (drift, share)
    table = {band: [measured[(band, value)] for value in vctrl] for band in common.BANDS}
    return vctrl, table


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def band_table(header, netlist, folder, start, vctrl, details=None):
    """Frequencies of every band at every control point in vctrl."""
    points = [(band, value) for band in common.BANDS for value in vctrl]
    measured = common.run_split(header, netlist, folder, points, start, details=details)
    table = {band: [measured[(band, value)] for value in vctrl] for band in common.BANDS}
    return vctrl, table


def figures(vctrl, table):
    vctrl = list(vctrl)
    low, high = (vctrl.index(value) for value in (common.SPAN_LOW, common.SPAN_HIGH))
    edges = {band: (table[band][low], table[band][high]) for band in table}
    cover = oscillator.coverage(edges)
    result = {
        "fmin_ghz": cover["fmin"] / 1e9,
        "fmax_ghz": cover["fmax"] / 1e9,
        "overlap_min_pct": cover["overlap_min_pct"],
        "span_min_pct": cover["span_min_pct"],
    }
    for band in sorted(table):
        for index, tag in ((low, "f015"), (high, "f055")):
            result[f"band{band:02d}_{tag}_ghz"] = table[band][index] / 1e9
    return result


def start_figures(details):
    """Largest drift and least bias share over every point, in percent."""
    if not details:
        raise ValueError("no point reported its drift and bias share")
    drift = max(abs(drift) for drift, _ in details.values())
    share = min(share for _, share in details.values())
    return 100 * drift, 100 * share


# ----------------------------------------------------------------------------
# Band table file
# ----------------------------------------------------------------------------
def write_table(run, path):
    """Band table of a finished vco run as CSV, band by row, vctrl by column.

    The logic bench and the model read these tables from tests/cases.
    """
    run = Path(run)
    vdd = common.corner_vdd(run / "header.spice")
    points = {}
    for data in sorted(run.glob("part*/band*_v*.txt")):
        match = re.fullmatch(r"band(\d\d)_v(\d{4})\.txt", data.name)
        if not match:
            continue
        waves = ngspice.read_wrdata(data, ["out", *common.SENSED])
        freq = oscillator.frequency(waves["time"], waves["out"], vdd / 2, common.SETTLE)
        points[(int(match.group(1)), int(match.group(2)) / 1e4)] = freq
    vctrl = sorted({value for _, value in points})
    bands = sorted({band for band, _ in points})
    if bands != list(common.BANDS) or len(points) != len(bands) * len(vctrl):
        raise ngspice.SimulationError(f"{run}: incomplete band table ({len(points)} points)")
    if len(vctrl) != len(table_points(vdd)) or not np.allclose(vctrl, table_points(vdd)):
        raise ngspice.SimulationError(f"{run}: control points {vctrl} are not a whole table")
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
    began = time.monotonic()
    whole = table_mode()
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = common.oscillator_start(header, netlist, folder / "settle")
    details = {}
    if whole:
        vctrl = table_points(common.corner_vdd(header))
        vctrl, table = band_table(header, netlist, folder, start, vctrl, details)
    else:
        vctrl, table = window_edges(header, netlist, folder / "edges", start, details)
    for name, value in figures(vctrl, table).items():
        print(f"{name} = {value:.5g}")

    # settled start
    drift, share = start_figures(details)
    print(f"freq_drift_max_pct = {drift:.4f}")
    print(f"bias_share_min_pct = {share:.3f}")
    for name, current in start[1].items():
        print(f"op_{name.removeprefix('vsense_')}_ua = {current * 1e6:.3f}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
