#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py : oscillator band table
# ----------------------------------------------------------------------------
"""Measure every band of the ring with its V-to-I, bias and real loads."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import loop, ngspice, oscillator  # noqa: E402

import common  # noqa: E402


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def band_table(header, netlist, folder, start, details=None):
    """Frequencies of every band at every control point, 0 V to vdd."""
    vdd = common.corner_vdd(header)
    vctrl = sorted(set(common.EXTRA_LOW + common.GAIN_POINTS + common.EXTRA_HIGH + (vdd,)))
    points = [(band, value) for band in common.BANDS for value in vctrl]
    measured = common.run_split(header, netlist, folder, points, start, details=details)
    table = {band: [measured[(band, value)] for value in vctrl] for band in common.BANDS}
    return vctrl, table


def figures(vctrl, table):
    vctrl = list(vctrl)
    low, mid, high = (vctrl.index(value)
                      for value in (common.SPAN_LOW, common.SPAN_MID, common.SPAN_HIGH))
    edges = {band: (table[band][low], table[band][high]) for band in table}
    cover = oscillator.coverage(edges)
    kvco_min, kvco_max = oscillator.gain_range(vctrl, table, common.SPAN_LOW, common.SPAN_HIGH)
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
# ----------------------------------------------------------------------------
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
    start = common.oscillator_start(header, netlist, folder / "settle")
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
