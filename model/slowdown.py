# ----------------------------------------------------------------------------
# slowdown.py : band coverage and fast gear of a slowed ring
# ----------------------------------------------------------------------------
"""A slowdown k multiplies every band's frequency at every control voltage,
as a ring whose extracted load runs it at k of its schematic would.

Frequencies are in hertz, control voltages in volts, gains (Kvco/f) in 1/V,
currents in amps and power in watts.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from model import bands, loop, oscillator

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
LIMITS     = ROOT / "signoff" / "naiad_step.limits.toml"
CORNERS    = ("tt", "ss", "ff")
SPAN       = (0.15, 0.55)       # V, tuning window of a band
RATIOS     = range(8, 16)
FAST_CODE  = 4
REF_HZ     = 1 / loop.REF_PERIOD
EXTRACTED  = 0.8                # fastest extracted ring against its schematic
STAGES     = 5
VDD_TOL    = 1e-3               # V, table's last point against the corner's supply


# ----------------------------------------------------------------------------
# Measured figures
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class ModelRun:
    """Figures of the model bench at one corner."""

    vmid: float                 # V
    icp_fast: float             # A, fast code at vmid, mean of up and down
    pump: loop.Pump | None = None


# Model bench at each corner in the CI run of 64fa7cf (signoff/naiad_step.toml),
# as its command log printed them: vmid_v and icp_fast_ua.
CI_MODEL = {
    "tt": ModelRun(0.3496, 82.037e-6),
    "ss": ModelRun(0.3313, 65.035e-6),
    "ff": ModelRun(0.3673, 107.911e-6),
}

# Power at 3.75 GHz, tt: the whole PLL from the loop bench of the same run,
# and the blocks outside the ring and V-to-I from their own benches (detector,
# pump, divider, bias, output buffer).
POWER_PLL   = 4.2789e-3
POWER_OTHER = (2.6 + 159 + 8.2 + 204 + 51) * 1e-6


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def _row(specs, name, bound):
    for spec in specs:
        if spec.get("name") == name:
            if bound not in spec:
                raise ValueError(f"limits: row {name} has no {bound}")
            return float(spec[bound])
    raise ValueError(f"limits: no row {name}")


def read_limits(path=LIMITS):
    """Corners and the rows that the slowdown is held to."""
    data = tomllib.loads(Path(path).read_text())
    corners = {}
    for corner in data.get("corner", []):
        params = corner.get("params", {})
        corners[corner["name"]] = {"vdd": float(corner["vdd"]),
                                   "rscale": float(params["rscale"]),
                                   "cscale": float(params["cscale"])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ValueError(f"limits: no corner {', '.join(missing)}")
    specs = data.get("spec", [])
    return {
        "corners": corners,
        "low": _row(specs, "range_low", "max") * 1e9,
        "high": _row(specs, "range_high", "min") * 1e9,
        "overlap": _row(specs, "band_overlap", "min"),
        "margin": _row(specs, "fast_gear_phase_margin", "min"),
        "bandwidth": _row(specs, "fast_gear_bandwidth", "max") * 1e6,
        "power": _row(specs, "power", "max") * 1e-3,
    }


def read_table(path, vdd=None):
    """Band table of one corner, checked for a whole bank and the window's points."""
    osc = loop.Oscillator.from_csv(path)
    codes = sorted(osc.table)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError(f"{path}: bands {codes} are not 0 up, two at least")
    for value in SPAN:
        if not np.any(np.isclose(osc.vctrl, value, atol=1e-6)):
            raise ValueError(f"{path}: no column at {value} V")
    if vdd is not None and abs(osc.vctrl[-1] - vdd) > VDD_TOL:
        raise ValueError(f"{path}: last column at {osc.vctrl[-1]} V, not the corner's "
                         f"{vdd} V")
    for code, freqs in osc.table.items():
        if np.any(np.diff(freqs) <= 0):
            raise ValueError(f"{path}: band {code} does not rise with vctrl")
    return osc


def read_log(path, names):
    """Figures printed as `name = number` in a command log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names:
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(f"{path}: {name} = {value.strip()}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def read_pump(path, code=FAST_CODE):
    """One code's up and down currents against vctrl from a model bench's pump.csv."""
    rows = [line.split(",") for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != "vctrl_v":
        raise ValueError(f"{path}: no pump header")
    head = rows[0]
    try:
        up, down = head.index(f"up{code}"), head.index(f"down{code}")
    except ValueError:
        raise ValueError(f"{path}: no columns for code {code}") from None
    if any(len(row) != len(head) for row in rows[1:]):
        raise ValueError(f"{path}: a row is short")
    values = np.array([[float(item) for item in row] for row in rows[1:]])
    return loop.Pump(values[:, 0], {code: values[:, up] * 1e-6},
                     {code: values[:, down] * 1e-6})


def read_model_run(folder):
    """vmid, fast-gear current and pump curve of every corner under folder."""
    runs = {}
    for corner in CORNERS:
        figures = read_log(Path(folder) / corner / "command.log", ("vmid_v", "icp_fast_ua"))
        runs[corner] = ModelRun(figures["vmid_v"], figures["icp_fast_ua"] * 1e-6,
                                read_pump(Path(folder) / corner / "pump.csv"))
    return runs


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------
def window_edges(osc, span=SPAN):
    """{band: (frequency at the window's low end, at its high end)}."""
    columns = []
    for value in span:
        index = int(np.argmin(np.abs(osc.vctrl - value)))
        if abs(osc.vctrl[index] - value) > 1e-6:
            raise ValueError(f"the table has no column at {value} V")
        columns.append(index)
    low, high = columns
    return {code: (float(freqs[low]), float(freqs[high])) for code, freqs in osc.table.items()}


def covers(edges, k, low, high, overlap):
    """Whether the bank, slowed to k, covers low to high with the overlap given."""
    slowed = {code: (k * f_low, k * f_high) for code, (f_low, f_high) in edges.items()}
    figures = oscillator.coverage(slowed)
    return (figures["fmin"] <= low and figures["fmax"] >= high
            and figures["overlap_min_pct"] >= overlap)


def slowdown_window(edges, low, high, overlap):
    """Range of k over which every corner's bank covers low to high.

    edges is {corner: window edges}. The overlap is a share of a band's own
    span, so k leaves it unchanged, and the ends alone bound k: the top band
    at the window's high end from below, the bottom band at its low end from
    above. Returns the bound at each corner and the window, k_least None
    where no k covers.
    """
    if not edges:
        raise ValueError("no corner to judge")
    corners = {}
    for corner, bank in edges.items():
        figures = oscillator.coverage(bank)
        corners[corner] = {"k_top": high / figures["fmax"], "k_bottom": low / figures["fmin"],
                           "overlap": figures["overlap_min_pct"],
                           "fmin": figures["fmin"], "fmax": figures["fmax"]}
    limiting = max(corners, key=lambda name: (corners[name]["k_top"], name))
    ceiling = min(corners, key=lambda name: (corners[name]["k_bottom"], name))
    k_least, k_most = corners[limiting]["k_top"], corners[ceiling]["k_bottom"]
    if k_least > k_most or any(item["overlap"] < overlap for item in corners.values()):
        k_least = None
    return {"corners": corners, "k_least": k_least, "k_most": k_most,
            "limiting": limiting, "ceiling": ceiling}


# ----------------------------------------------------------------------------
# Lock points
# ----------------------------------------------------------------------------
def lock_points(osc, k, vmid, ratios=RATIOS):
    """Band, control voltage and Kvco/f of every ratio's lock, bank slowed to k.

    The band is the band search's, from a table counted at the ratio with
    every band at vmid. The local gain is the slope of a cubic spline of
    ln f through the table's points, because the table's chords are 0.1 V
    long and put kinks at its points. vctrl is None where the band does not
    reach the target between 0 V and vdd, band None where the search fails.
    """
    if not k > 0:
        raise ValueError(f"slowdown {k} is not positive")
    centre = {code: k * osc.freq(code, vmid) for code in osc.table}
    locks = {}
    for ratio in ratios:
        target = ratio * REF_HZ
        band = bands.choose_band(bands.table_counts(centre, ratio), ratio, ratio)
        lock = {"ratio": ratio, "band": band, "vctrl": None, "gain": None}
        if band is not None:
            curve = CubicSpline(osc.vctrl, np.log(osc.table[band]))
            goal = math.log(target / k)
            ends = curve(osc.vctrl[[0, -1]])
            if ends[0] <= goal <= ends[-1]:
                vctrl = brentq(lambda value: curve(value) - goal, osc.vctrl[0], osc.vctrl[-1],
                               xtol=1e-7)
                lock |= {"vctrl": float(vctrl), "gain": float(curve(vctrl, 1))}
        locks[ratio] = lock
    return locks


def fast_gear(lock, run, rscale, cscale):
    """Bandwidth and margin of the fast gear at one lock point.

    The pump current is the run's curve at the lock point where it has one,
    else its current at vmid.
    """
    if lock["gain"] is None:
        raise ValueError(f"N = {lock['ratio']} has no lock point")
    icp = run.icp_fast if run.pump is None else run.pump.mean(FAST_CODE, lock["vctrl"])
    kvco = lock["gain"] * lock["ratio"] * REF_HZ
    ugb, margin = loop.crossover(icp, loop.Filter.at(rscale, cscale), kvco, lock["ratio"])
    return {"icp": icp, "ugb": ugb, "margin": margin}


def corner_locks(osc, k, run, rscale, cscale, span=SPAN):
    """Every ratio's lock with its fast gear, and the one of least Kvco/f.

    Only lock points inside the window count for the least gain; the others
    are returned as outside.
    """
    locks = lock_points(osc, k, run.vmid)
    inside = []
    for lock in locks.values():
        if lock["gain"] is not None:
            lock |= fast_gear(lock, run, rscale, cscale)
            lock["inside"] = span[0] <= lock["vctrl"] <= span[1]
            if lock["inside"]:
                inside.append(lock)
    least = min(inside, key=lambda lock: (lock["gain"], lock["ratio"])) if inside else None
    outside = [ratio for ratio, lock in locks.items() if not lock.get("inside")]
    return {"locks": locks, "least": least, "outside": outside}


# ----------------------------------------------------------------------------
# Remedies for an uncovered slowdown
# ----------------------------------------------------------------------------
def current_lift(window, k):
    """Least and greatest ring current ratio that bring a bank slowed to k back.

    The ring's frequency follows its current, so a ratio r moves k to k r,
    which must land inside the slowdown window.
    """
    if window["k_least"] is None:
        return None
    return window["k_least"] / k, window["k_most"] / k


def lifted_power(ratio, pll=POWER_PLL, other=POWER_OTHER):
    """PLL power with the ring and V-to-I share scaled by ratio."""
    if not 0 < other < pll:
        raise ValueError("the other blocks must draw part of the PLL's power")
    return other + (pll - other) * ratio


def stretched(osc, stretch):
    """The bank with every band's ln f above band 0 stretched, band 0 held."""
    base = np.log(osc.table[min(osc.table)])
    table = {code: np.exp(base + stretch * (np.log(freqs) - base))
             for code, freqs in osc.table.items()}
    return loop.Oscillator(osc.vctrl, table)


def bank_stretch(tables, limiting, k, high, span=SPAN):
    """Stretch of every band step that lifts the limiting corner's top band,
    slowed to k, to high at the window's high end, with the least overlap that
    every corner then keeps.
    """
    edges = window_edges(tables[limiting], span)
    bottom, top = edges[min(edges)][1], edges[max(edges)][1]
    stretch = math.log(high / (k * bottom)) / math.log(top / bottom)
    overlaps = {corner: oscillator.coverage(window_edges(stretched(osc, stretch), span))
                ["overlap_min_pct"] for corner, osc in tables.items()}
    return stretch, overlaps


def span_gain(osc, k, high, vmid, span=SPAN):
    """Kvco/f of the top band from vmid to the window's high end, as it is and
    as it would need to be to reach high when slowed to k.
    """
    top = max(osc.table)
    centre, rise = osc.freq(top, vmid), span[1] - vmid
    return math.log(osc.freq(top, span[1]) / centre) / rise, math.log(high / (k * centre)) / rise


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _ghz(value):
    return f"{value / 1e9:.4f}"


def print_locks(name, k, tables, runs, limits):
    print(f"\n{name}: lock points and fast gear at k = {k:.5f}")
    print("corner  N   band  vctrl_v  kvco_per_v  icp_ua   bw_mhz   pm_deg")
    summary = {}
    for corner, osc in tables.items():
        params = limits["corners"][corner]
        result = corner_locks(osc, k, runs[corner], params["rscale"], params["cscale"])
        for ratio, lock in result["locks"].items():
            if lock["band"] is None:
                print(f"{corner:<6}  {ratio:<2}  none  (no band within half a span)")
            elif lock["gain"] is None:
                print(f"{corner:<6}  {ratio:<2}  {lock['band']:<4}  (target out of the band "
                      f"from 0 V to vdd)")
            else:
                flag = "" if lock["inside"] else "  outside the window"
                print(f"{corner:<6}  {ratio:<2}  {lock['band']:<4}  {lock['vctrl']:<7.4f}  "
                      f"{lock['gain']:<10.4f}  {lock['icp'] * 1e6:<7.2f}  "
                      f"{lock['ugb'] / 1e6:<7.3f}  {lock['margin']:.2f}{flag}")
        summary[corner] = result
    for corner, result in summary.items():
        least = result["least"]
        if least is None:
            print(f"{name}_{corner}_kvco_lock_min = none")
        else:
            print(f"{name}_{corner}_kvco_lock_min = {least['gain']:.4f}")
            print(f"{name}_{corner}_kvco_lock_min_ratio = {least['ratio']}")
            print(f"{name}_{corner}_bw_fast_mhz = {least['ugb'] / 1e6:.3f}")
            print(f"{name}_{corner}_pm_fast_deg = {least['margin']:.2f}")
        print(f"{name}_{corner}_locks_outside = {len(result['outside'])}")
    return summary


def report(tables, runs, limits, extracted=EXTRACTED):
    edges = {corner: window_edges(osc) for corner, osc in tables.items()}
    bounds = (limits["low"], limits["high"], limits["overlap"])
    window = slowdown_window(edges, *bounds)
    print("corner  fmin_ghz  fmax_ghz  overlap_min_pct  k_top    k_bottom")
    for corner, item in window["corners"].items():
        print(f"{corner:<6}  {_ghz(item['fmin']):<8}  {_ghz(item['fmax']):<8}  "
              f"{item['overlap']:<15.2f}  {item['k_top']:<7.5f}  {item['k_bottom']:.5f}")
    if window["k_least"] is None:
        print("k_least = none")
        print("slowdown: no slowdown covers every corner", file=sys.stderr)
        return 1
    # the bound must agree with the bench's own coverage figures just above it
    if not all(covers(bank, window["k_least"] * (1 + 1e-9), *bounds) for bank in edges.values()):
        raise ValueError(f"the bank does not cover at k = {window['k_least']}")
    print(f"k_least = {window['k_least']:.5f}")
    print(f"k_least_corner = {window['limiting']}")
    print(f"k_least_end_ghz = {limits['high'] / 1e9:g}")
    print(f"k_most = {window['k_most']:.5f}")
    print(f"k_most_corner = {window['ceiling']}")
    print(f"k_tolerated_ratio = {window['k_most'] / window['k_least']:.4f}")

    print_locks("least", window["k_least"], tables, runs, limits)
    print_locks("extracted", extracted, tables, runs, limits)

    print(f"\nremedies at k = {extracted}")
    covered = all(covers(bank, extracted, *bounds) for bank in edges.values())
    print(f"extracted_covered = {int(covered)}")
    limiting = window["limiting"]
    print(f"extracted_top_ghz = {_ghz(extracted * window['corners'][limiting]['fmax'])}")
    lift_low, lift_high = current_lift(window, extracted)
    print(f"ring_current_ratio_min = {lift_low:.4f}")
    print(f"ring_current_ratio_max = {lift_high:.4f}")
    print(f"ring_current_ratio_restore = {1 / extracted:.4f}")
    for tag, ratio in (("min", lift_low), ("restore", 1 / extracted)):
        power = lifted_power(ratio)
        print(f"power_{tag}_mw = {power * 1e3:.3f}")
        print(f"power_{tag}_of_row_pct = {100 * power / limits['power']:.1f}")
    stretch, overlaps = bank_stretch(tables, limiting, extracted, limits["high"])
    print(f"bank_step_stretch = {stretch:.4f}")
    for corner, value in overlaps.items():
        print(f"bank_stretch_{corner}_overlap_min_pct = {value:.2f}")
    present, needed = span_gain(tables[limiting], extracted, limits["high"],
                                runs[limiting].vmid)
    print(f"span_top_kvco_per_v = {present:.4f}")
    print(f"span_top_kvco_needed_per_v = {needed:.4f}")
    stages = STAGES / (STAGES - 2)
    product = extracted * stages
    print(f"stages_{STAGES - 2}_k = {product:.4f}")
    print(f"stages_{STAGES - 2}_covered = "
          f"{int(window['k_least'] <= product <= window['k_most'])}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.slowdown")
    parser.add_argument("--cases", type=Path, default=CASES,
                        help="folder of band_table_CORNER.csv")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--model-run", type=Path,
                        help="model bench run with CORNER/command.log and CORNER/pump.csv; "
                             "the pump's curve is then taken at each lock point")
    parser.add_argument("--extracted", type=float, default=EXTRACTED)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        tables = {corner: read_table(args.cases / f"band_table_{corner}.csv",
                                     limits["corners"][corner]["vdd"]) for corner in CORNERS}
        if args.model_run is None:
            runs, source = CI_MODEL, "CI run of 64fa7cf, fast-gear current at vmid"
        else:
            runs, source = read_model_run(args.model_run), f"{args.model_run}, pump curves"
        print(f"model figures: {source}")
        return report(tables, runs, limits, args.extracted)
    except (OSError, ValueError, KeyError) as error:
        print(f"slowdown: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
