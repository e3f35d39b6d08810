# ----------------------------------------------------------------------------
# model_bench.py : block measurements and phase-domain model at one corner
# ----------------------------------------------------------------------------
"""Oscillator, pump, detector and divider runs feed model.loop.

Every band is taken at vmid for the band search. Each ratio's lock point and
local gain come from two control levels around it in its picked band, and
the relock band's whole curve from 0 V to vdd, all stepped within one
transient a band. The pump's currents come from DC sweeps of naiad_cp fed by
naiad_bias, and the two delays from short transients. Margins, bandwidths,
the relock and the peaks of the ratio steps that keep their band are then
computed by the model with those parts.
"""

import dataclasses
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The package comes first, as benches/ holds the bench's entry of the same name.
from model import bands, loop, measure, ngspice, oscillator  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_HZ        = 1 / loop.REF_PERIOD
RATIOS        = range(8, 16)
FAST_CODES    = (4,)            # the logic clamps the fast code to 4
NARROW_CODES  = (1, 2, 3, 4)    # and the narrow code to 1 to 4
PUMP_CODES    = (1, 2, 3, 4)    # every code that the logic can drive
SPAN          = (0.15, 0.55)    # V, usable span of a band
RELOCK_FROM   = 12
RELOCK_TO     = 13
FAST_CODE     = 4
NARROW_CODE   = 1
LOAD_AFTER    = 24e-9           # request to load, relock budget
FAST_CYCLES   = 64
RELOCK_TOL    = 1e-3
RELOCK_STOP   = 5e-6
# The jitter row is judged at the slow corner alone, and the noise runs
# there keep the bench within its CPU budget.
JITTER_CORNERS = ("ss",)
RELOCK_WINDOW  = 0.15           # bands centred this near the relock pair may get curves
# Each ratio step runs well past the narrow gear's settling, and again with
# pieces of half the length, which checks the integration.
STEP_STOP      = 1.5e-6
STEP_HALVED    = 0.5
EDGE          = "20p"

# oscillator levels
GAIN_STEP     = 0.02            # V either side of a lock point
LOCK_TRIES    = 3
LOCK_FLOOR    = 0.93            # least frequency at a level over the one expected
CURVE_FLOOR   = 0.75            # least frequency at 0 V over that at vmid, 0.84 at ff

# detector run: in-phase edges at 1 and 5 ns, hold released at 0.3 ns; the
# pulse at 5 ns came within 0.01 ps of the one at 9 ns at ss
PFD_STOP      = 6e-9
PFD_STEP      = "2p"
PFD_COUNTED   = 2e-9            # edges before this are left out
PFD_EDGES     = 1

# divider run: driven at the relock's target, uic start
DIV_HZ        = RELOCK_TO * REF_HZ
# The first divided period after the uic start holds 15 input periods at ss,
# and the next ones 13, so two edges come after DIV_COUNTED at 5.06 and 9.06 ns.
DIV_STOP      = 9.5e-9
DIV_STEP      = "3p"
DIV_COUNTED   = 3e-9
DIV_EDGES     = 2
DIV_SPREAD    = 5e-12           # largest spread of the delays read


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def read_transient(path, names):
    """wrdata record of a transient, with repeated time points dropped.

    ngspice repeats a time point at a breakpoint, and the later sample is kept.
    """
    waves = ngspice.read_wrdata(path, names)
    keep = np.append(np.diff(waves["time"]) > 0, True)
    return {name: wave[keep] for name, wave in waves.items()}


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
def detector_deck(header, netlist, vdd):
    """Detector with in-phase inputs, into the pump's inputs at narrow code 1."""
    lines = [
        "naiad_pfd reset delay into the pump",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_cp.sp'}",
        "",
        f"Vdd vdd 0 {vdd}",
        "* The drivers invert, so a falling source edge is a rising clock edge.",
        f"Vref ref_source 0 pulse({vdd} 0 1n {EDGE} {EDGE} 1.98n 4n)",
        f"Vfb  fb_source  0 pulse({vdd} 0 1n {EDGE} {EDGE} 1.98n 4n)",
        f"Vhold hold_source 0 pwl(0 0 0.3n 0 0.32n {vdd})",
        "Xref_drive  ref_source  ref  vdd 0 naiad_inv",
        "Xfb_drive   fb_source   fb   vdd 0 naiad_inv",
        "Xhold_drive hold_source hold vdd 0 naiad_inv",
        "Xpfd ref fb hold up upb dn dnb vdd 0 naiad_pfd",
        "Xcp  up upb dn dnb gear0 gear1 gear2 out ibias vdd 0 naiad_cp",
        "Vout out 0 0.35",
    ]
    lines += common.bias_lines() + common.gear_lines(NARROW_CODE)
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("ref_source", "fb_source", "hold_source", "ref", "fb", "hold",
                          "up", "upb", "dn", "dnb", "out")]
    lines += [
        "",
        "* hold is high at the operating point, so the detector's latches are",
        "* in reset. The shunt gives the detector's stacked nodes a path, as",
        "* the operating point met a singular matrix there at ff.",
        ".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd}",
        ".option method=trap chgtol=1e-18 rshunt=1e10",
        ".control",
        "set num_threads=1",
        f"tran 1p {PFD_STOP:.4e} 0 {PFD_STEP}",
        "wrdata detector.txt v(up) v(dn)",
        "echo naiad_run_complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pulse_widths(time_axis, wave, level, after):
    rises = measure.edge_times(time_axis, wave, level, "rise")
    falls = measure.edge_times(time_axis, wave, level, "fall")
    widths = []
    for rise in rises[rises >= after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def reset_figures(waves, vdd, stop=PFD_STOP):
    """Up and down widths of the in-phase pulses, and their mean as the delay."""
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"detector run stopped at {waves['time'][-1]:.4e} s")
    up = pulse_widths(waves["time"], waves["up"], vdd / 2, PFD_COUNTED)
    down = pulse_widths(waves["time"], waves["dn"], vdd / 2, PFD_COUNTED)
    if up.size != PFD_EDGES or down.size != PFD_EDGES:
        raise ngspice.SimulationError(
            f"detector run: {up.size} up and {down.size} down pulses, expected {PFD_EDGES}")
    return {"up": float(up.mean()), "down": float(down.mean()),
            "reset": float(np.concatenate([up, down]).mean())}


def reset_delay(header, netlist, folder, vdd):
    ngspice.run(detector_deck(header, netlist, vdd), folder, name="detector")
    waves = read_transient(Path(folder) / "detector.txt", ["up", "dn"])
    return reset_figures(waves, vdd)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
def divider_deck(header, netlist, vdd):
    """naiad_div at the relock's target into the detector input and clock root.

    The ratio loaded at power-up is left as it comes, since the output edge
    follows the input edge through the same three cells at every ratio.
    """
    period = 1 / DIV_HZ
    lines = [
        "naiad_div delay from its input edge",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_div.sp'}",
        "",
        f"Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - 20e-12:.6e} {period:.6e})",
        "Xclk1 clk  clkb vdd 0 naiad_inv",
        "Xclk2 clkb fin  vdd 0 naiad_inv",
    ]
    ratio = RELOCK_TO - 8
    for bit in range(3):
        lines += common.driver(f"p{bit}", ratio >> bit & 1)
    lines += common.driver("n_req", 0)
    lines += [
        "Xdiv  fin p0 p1 p2 n_req n_ack div vdd 0 naiad_div",
        "* the detector's feedback input and the logic's clock root",
        "Xfb   div   fb_load   vdd 0 naiad_inv",
        "Xroot div   root_load vdd 0 naiad_inv",
        "Xack  n_ack ack_load  vdd 0 naiad_inv",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("clk", "clkb", "fin", "div", "n_ack", "fb_load", "root_load",
                          "ack_load")]
    lines += [
        "",
        "* The divider's nodes hold far less charge than the default chgtol, as",
        "* in the divider bench.",
        ".option method=trap klu chgtol=1e-16",
        ".control",
        "set num_threads=1",
        f"tran 1p {DIV_STOP:.4e} 0 {DIV_STEP} uic",
        "wrdata divider.txt v(fin) v(div)",
        "echo naiad_run_complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def divider_figures(waves, vdd, stop=DIV_STOP):
    """Delay from the last rising input edge to each rising divided edge."""
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"divider run stopped at {waves['time'][-1]:.4e} s")
    fin = measure.edge_times(waves["time"], waves["fin"], vdd / 2, "rise")
    div = measure.edge_times(waves["time"], waves["div"], vdd / 2, "rise")
    div = div[div >= DIV_COUNTED]
    if div.size < DIV_EDGES:
        raise ngspice.SimulationError(f"divider run: {div.size} divided edges after "
                                      f"{DIV_COUNTED:g} s, expected {DIV_EDGES}")
    delays = np.array([edge - fin[fin < edge][-1] for edge in div])
    if np.ptp(delays) > DIV_SPREAD:
        raise ngspice.SimulationError(
            f"divider run: delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.median(delays))


def divider_delay(header, netlist, folder, vdd):
    ngspice.run(divider_deck(header, netlist, vdd), folder, name="divider")
    waves = read_transient(Path(folder) / "divider.txt", ["fin", "div"])
    return divider_figures(waves, vdd)


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------
def curve_levels(vdd):
    return sorted(set(common.EXTRA_LOW + common.GAIN_POINTS + (vdd,)))


def band_curve(header, netlist, folder, start, band, centre_hz, vmid, vdd):
    """Whole curve of one band, 0 V to vdd, in one stepped run."""
    levels = curve_levels(vdd)
    bounds = [centre_hz * (CURVE_FLOOR if level < vmid else 0.97) for level in levels]
    return common.run_levels(header, netlist, Path(folder) / f"band{band:02d}", band,
                             levels, bounds, start)


def lock_point(sample, band, target, guess, vdd, predict):
    """Control voltage and Kvco/f of band at target, from two levels around it.

    sample(band, levels, bounds, attempt) returns the frequencies, and
    predict(level) the frequency expected at a level on the first attempt.
    The two levels lie GAIN_STEP either side of the guess, and the guess
    moves to the interpolated lock point until the two hold it.
    """
    for attempt in range(LOCK_TRIES):
        guess = min(max(guess, GAIN_STEP), vdd - GAIN_STEP)
        low, high = round(guess - GAIN_STEP, 4), round(guess + GAIN_STEP, 4)
        bounds = [LOCK_FLOOR * predict(level) for level in (low, high)]
        f_low, f_high = sample(band, [low, high], bounds, attempt)
        slope = np.log(f_high / f_low) / (high - low)
        if not slope > 0:
            raise ValueError(f"band {band} does not rise with vctrl near {guess:.3f} V")
        vctrl = low + np.log(target / f_low) / slope
        if low - 1e-9 <= vctrl <= high + 1e-9:
            return {"band": band, "vctrl": round(float(vctrl), 4), "gain": float(slope),
                    "low": (low, f_low), "high": (high, f_high)}
        if not 0 <= vctrl <= vdd:
            break
        guess = vctrl

        def predict(level, low=low, f_low=f_low, slope=slope):
            return f_low * np.exp(slope * (level - low))
    raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz near {guess:.3f} V")


def relock_choice(centre, candidates, low_hz, high_hz, vmid, levels, curve, span=SPAN):
    """Relock band, measuring whole curves nearest the pair first.

    curve(band) returns the band's frequencies at levels. A band that holds
    both frequencies inside span ends the search, since every band left is
    centred farther from the pair. Returns the band (None when no band
    holds both) and the Oscillator of every curve measured.
    """
    middle = np.sqrt(low_hz * high_hz)
    curves, osc = {}, None
    for band in sorted(candidates, key=lambda code: (abs(np.log(centre[code] / middle)), code)):
        curves[band] = curve(band)
        osc = loop.Oscillator(levels, curves)
        low, high = osc.vctrl_for(band, low_hz), osc.vctrl_for(band, high_hz)
        if low is not None and high is not None and span[0] <= low and high <= span[1]:
            return band, osc
    if osc is None:
        raise ValueError("no band to measure for the relock")
    return relock_band(osc, low_hz, high_hz, vmid, span), osc


def curve_gains(osc, low, high):
    """Least and greatest local Kvco/f over every band of osc, within [low, high]."""
    inside = (osc.vctrl >= low - 1e-9) & (osc.vctrl <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two control points in {low} to {high} V")
    gains = np.concatenate([oscillator.local_gain(osc.vctrl[inside], freqs[inside])[1]
                            for freqs in osc.table.values()])
    return float(gains.min()), float(gains.max())


def oscillator_runs(header, netlist, folder, start, vmid, vdd):
    """Centre frequencies, the relock band's curve and every ratio's lock point.

    The lock points of N from 8 to 15 lie in the bands that the band search
    picks, and the first guess of each comes from the shape of the relock
    band's curve. Returns (centre, relock band, Oscillator of the curves,
    {ratio: lock point}).
    """
    folder = Path(folder)
    centre = common.band_centres(header, netlist, folder / "centre", start, vmid)
    picked = {ratio: common.sequencer_band(centre, ratio) for ratio in RATIOS}
    low_hz, high_hz = RELOCK_FROM * REF_HZ, RELOCK_TO * REF_HZ
    middle = np.sqrt(low_hz * high_hz)
    candidates = set(picked.values())
    candidates |= {band for band, freq in centre.items()
                   if abs(np.log(freq / middle)) < RELOCK_WINDOW}
    levels = curve_levels(vdd)
    band, osc = relock_choice(
        centre, candidates, low_hz, high_hz, vmid, levels,
        lambda code: band_curve(header, netlist, folder / "curves", start, code,
                                centre[code], vmid, vdd))
    if band is None:
        raise ValueError(f"no band holds both {low_hz / 1e9:g} and {high_hz / 1e9:g} GHz")

    shape = osc.table[band]

    def locked(ratio):
        # each ratio has folders of its own, as two may share a band
        def sample(code, values, bounds, attempt):
            return common.run_levels(header, netlist,
                                     folder / "locks" / f"n{ratio:02d}_band{code:02d}_try{attempt}",
                                     code, values, bounds, start)

        code, target = picked[ratio], ratio * REF_HZ
        # the relock band's curve, scaled to this band's centre
        scaled = loop.Oscillator(levels, {code: shape * centre[code] / osc.freq(band, vmid)})
        guess = scaled.vctrl_for(code, target)
        if guess is None:
            guess = 0.0 if target < scaled.table[code][0] else vdd
        return lock_point(sample, code, target, guess, vdd,
                          lambda level: scaled.freq(code, level))

    # lock points side by side
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        locks = dict(zip(picked, pool.map(locked, picked)))
    return centre, band, osc, locks


def anchored_curve(levels, shape, points):
    """A band's curve from another band's shape, scaled through its own points.

    shape holds the other band's frequencies at levels, and points the
    band's measured (vctrl, frequency) pairs. ln f is the shape's plus an
    offset interpolated between the points and held past the outer ones.
    Returns the control voltages (the levels and the points' own) and the
    frequencies there.
    """
    levels = np.asarray(levels, dtype=float)
    shape = np.asarray(shape, dtype=float)
    if (levels.ndim != 1 or levels.size < 2 or levels.size != shape.size
            or np.any(np.diff(levels) <= 0) or not np.all(shape > 0)):
        raise ValueError("the shape needs positive frequencies at rising levels")
    if not points:
        raise ValueError("a band needs at least one measured point")
    anchors, freqs = [], []
    for vctrl, freq in sorted(points):
        if not (np.isfinite(vctrl) and np.isfinite(freq) and freq > 0):
            raise ValueError(f"measured point ({vctrl}, {freq}) is not a frequency")
        if anchors and vctrl - anchors[-1] < 1e-4:
            continue
        anchors.append(vctrl)
        freqs.append(freq)
    anchors = np.array(anchors)

    def shape_at(vctrl):
        return np.interp(vctrl, levels, np.log(shape))

    offset = np.log(freqs) - shape_at(anchors)
    grid = np.union1d(levels, anchors)
    return grid, np.exp(shape_at(grid) + np.interp(grid, anchors, offset))


def step_curves(centre, osc, shape_band, locks, steps, vmid):
    """Curve of every band that keeps a step, as a loop.Oscillator by band.

    A band with a whole curve of its own takes it. Any other band takes the
    relock band's curve scaled through its own measured points, which are
    its frequency at vmid and the two levels of each of its lock runs, so no
    run is added for the steps.
    """
    curves = {}
    for band in sorted({step["band"] for step in steps if step["kept"]}):
        if band in osc.table:
            curves[band] = loop.Oscillator(osc.vctrl, {band: osc.table[band]})
            continue
        points = [(vmid, centre[band])]
        for lock in locks.values():
            if lock["band"] == band:
                points += [lock["low"], lock["high"]]
        grid, freqs = anchored_curve(osc.vctrl, osc.table[shape_band], points)
        curves[band] = loop.Oscillator(grid, {band: freqs})
    return curves


def write_pump(pump, path):
    codes = sorted(pump.up)
    lines = ["# pump currents written by benches/model_bench.py, uA",
             "vctrl_v," + ",".join(f"up{code},down{code}" for code in codes)]
    for index, value in enumerate(pump.vctrl):
        lines.append(f"{value:.4f}," + ",".join(
            f"{pump.up[code][index] * 1e6:.4f},{pump.down[code][index] * 1e6:.4f}"
            for code in codes))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------
def step_runs(parts, steps, curves, fast_code=FAST_CODE, narrow_code=NARROW_CODE):
    """Peak of every step that keeps its band, and again with halved pieces.

    steps are those of bands.steps_up and curves the Oscillator of each
    band kept. Each step comes back with peak (Hz), peak_time from the
    request, halved (the peak with pieces of half the length), vctrl_peak
    and overshoot, in percent of the step.
    """
    records = []
    for step in steps:
        record = dict(step)
        if step["kept"]:
            band_parts = dataclasses.replace(parts, oscillator=curves[step["band"]])
            args = (band_parts, step["band"], step["ratio"], step["new_ratio"], fast_code,
                    narrow_code)
            settings = {"load_after": LOAD_AFTER, "fast_cycles": FAST_CYCLES,
                        "stop": STEP_STOP}
            peak, after, run = loop.step_peak(*args, **settings)
            halved, _, _ = loop.step_peak(*args, **settings,
                                          max_piece=loop.MAX_PIECE * STEP_HALVED,
                                          idle_piece=loop.IDLE_PIECE * STEP_HALVED)
            size = (step["new_ratio"] - step["ratio"]) * REF_HZ
            record |= {"peak": peak, "peak_time": after, "halved": halved,
                       "vctrl_peak": run.vctrl_peak,
                       "overshoot": 100 * (peak - step["new_ratio"] * REF_HZ) / size}
        records.append(record)
    return records


def highest_step(records, gated, key="peak"):
    """Kept step with the highest key, among the gated or the open ones, or None."""
    kept = [record for record in records if record["kept"] and record["gated"] == gated]
    return max(kept, key=lambda record: record[key]) if kept else None


def write_steps(records, path):
    lines = ["# ratio steps written by benches/model_bench.py; a step that is not kept "
             "changes band behind the gate",
             "from,to,band,count,kept,gated,peak_ghz,peak_after_ns,overshoot_pct,"
             "halved_peak_ghz,vctrl_peak_v"]
    for record in records:
        head = (f"{record['ratio']},{record['new_ratio']},"
                f"{'' if record['band'] is None else record['band']},"
                f"{'' if record['count'] is None else record['count']},"
                f"{int(record['kept'])},{int(record['gated'])}")
        if record["kept"]:
            head += (f",{record['peak'] / 1e9:.5f},{record['peak_time'] * 1e9:.3f},"
                     f"{record['overshoot']:.2f},{record['halved'] / 1e9:.5f},"
                     f"{record['vctrl_peak']:.4f}")
        else:
            head += ",,,,,"
        lines.append(head)
    Path(path).write_text("\n".join(lines) + "\n")


def lock_rows(parts, codes, locks):
    """Current, bandwidth and margin at every code and every ratio's lock point.

    locks is {ratio: {band, vctrl, gain}}, the gain as Kvco/f.
    """
    rows = []
    for ratio in sorted(locks):
        lock, target = locks[ratio], ratio * REF_HZ
        kvco = lock["gain"] * target
        for code in codes:
            icp = parts.pump.mean(code, lock["vctrl"])
            ugb, margin = loop.crossover(icp, parts.filt, kvco, ratio)
            rows.append({"code": code, "ratio": ratio, "band": lock["band"],
                         "vctrl": lock["vctrl"], "gain": lock["gain"], "icp": icp,
                         "ugb": ugb, "margin": margin})
    if not rows:
        raise ValueError("no code or ratio to sweep")
    return rows


def worst_margin(rows):
    return min(rows, key=lambda row: row["margin"])


def highest_bandwidth(rows):
    return max(rows, key=lambda row: row["ugb"])


def lowest_bandwidth(rows):
    return min(rows, key=lambda row: row["ugb"])


def relock_band(osc, low_hz, high_hz, vmid, span=SPAN):
    """Band holding both frequencies, as the logic keeps it.

    Bands with both control voltages inside span come first; among them the
    one whose frequency at vmid lies nearest the pair's geometric mean wins.
    Without such a band, any band holding both from 0 V to vdd is taken.
    Returns the band, or None when no band holds both.
    """
    middle = np.sqrt(low_hz * high_hz)
    inside, holding = [], []
    for band in sorted(osc.table):
        low, high = osc.vctrl_for(band, low_hz), osc.vctrl_for(band, high_hz)
        if low is None or high is None:
            continue
        holding.append(band)
        if span[0] <= low and high <= span[1]:
            inside.append(band)
    choices = inside or holding
    if not choices:
        return None
    return min(choices, key=lambda band: abs(np.log(osc.freq(band, vmid) / middle)))


def write_sweep(rows, path):
    lines = ["# gear sweep written by benches/model_bench.py",
             "code,ratio,band,vctrl_v,kvco_per_v,icp_ua,ugb_mhz,margin_deg"]
    lines += [f"{row['code']},{row['ratio']},{row['band']},{row['vctrl']:.4f},"
              f"{row['gain']:.4f},{row['icp'] * 1e6:.3f},{row['ugb'] / 1e6:.4f},"
              f"{row['margin']:.3f}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def emit(name, value, form=".4f"):
    print(f"{name} = {value:{form}}", flush=True)


def measure_blocks(header, netlist, folder, vdd):
    """Settled start, pump and oscillator, as many ngspice runs at once as the bench's pool."""
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        settled = pool.submit(common.oscillator_start, header, netlist,
                              folder / "oscillator" / "settle")
        pump = pool.submit(common.pump_curves, header, netlist, folder / "pump", vdd,
                           codes=PUMP_CODES)
        start, pump = settled.result(), pump.result()
    runs = oscillator_runs(header, netlist, folder / "oscillator", start,
                           start[0]["vmid"], vdd)
    return start, runs, pump


def detector_and_divider(header, netlist, folder, vdd):
    """The detector's reset delay and the divider's delay, one run after the other."""
    return (reset_delay(header, netlist, folder / "detector", vdd),
            divider_delay(header, netlist, folder / "divider", vdd))


def jitter_inputs(header, netlist, folder, vdd, start, lock):
    """Runs of benches/noise.py at this corner, or None where it is not run.

    lock is the lock point at N = 15, which is the estimate's own.
    """
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is not None and corner not in JITTER_CORNERS:
        print(f"model_bench.py: no jitter estimate at {corner}, the row is judged at "
              f"{', '.join(JITTER_CORNERS)}", file=sys.stderr)
        return None
    import noise
    if abs(max(RATIOS) * REF_HZ / noise.TARGET_HZ - 1) > 1e-9:
        raise ValueError("the jitter estimate's target is not the top ratio's")
    kvco = lock["gain"] * noise.TARGET_HZ
    began = time.time()
    measured = noise.measure(header, netlist, folder, vdd, start=start,
                             lock=(lock["band"], lock["vctrl"], noise.TARGET_HZ, kvco))
    measured["wall_s"] = time.time() - began
    return measured


def jitter_figures(folder, measured, reset):
    """The jitter estimate from its runs and the detector's reset delay."""
    import noise
    result = noise.estimate(measured, reset)
    figures = result["figures"] | {"wall_s": measured["wall_s"]}
    if "jitter_ps" not in figures:
        raise ngspice.SimulationError("noise.estimate gave no jitter_ps")
    for name, value in figures.items():
        if not np.isfinite(float(value)):
            raise ngspice.SimulationError(f"noise.estimate gave {name} = {value}")
    if "curves" in result:
        noise.write_curves(result["curves"], Path(folder) / "phase_noise.csv")
    return figures


def write_locks(centre, locks, path):
    lines = ["# lock points written by benches/model_bench.py",
             "ratio,band,centre_ghz,low_v,low_ghz,high_v,high_ghz,vctrl_v,kvco_per_v"]
    for ratio in sorted(locks):
        lock = locks[ratio]
        lines.append(f"{ratio},{lock['band']},{centre[lock['band']] / 1e9:.5f},"
                     f"{lock['low'][0]:.4f},{lock['low'][1] / 1e9:.5f},"
                     f"{lock['high'][0]:.4f},{lock['high'][1] / 1e9:.5f},"
                     f"{lock['vctrl']:.4f},{lock['gain']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = common.corner_vdd(header)
    filt = loop.Filter.at(common.corner_param(header, "rscale"), common.corner_param(header, "cscale"))
    began = time.time()

    # blocks; the detector and divider runs go beside the jitter estimate's own
    # runs, which need only the lock point at N = 15, and the estimate then
    # takes the detector's reset delay
    start, runs, pump = measure_blocks(header, netlist, folder, vdd)
    centre, band, osc, locks = runs
    with ThreadPoolExecutor(max_workers=1) as side:
        blocks = side.submit(detector_and_divider, header, netlist, folder, vdd)
        measured = jitter_inputs(header, netlist, folder / "noise", vdd, start,
                                 locks[max(RATIOS)])
        detector, divider = blocks.result()
    vmid = start[0]["vmid"]
    parts = loop.Parts(osc, pump, filt, vmid=vmid, reset_delay=detector["reset"],
                       divider_delay=divider)
    osc.to_csv(folder / "band_table.csv", "band curves written by benches/model_bench.py")
    write_locks(centre, locks, folder / "locks.csv")
    write_pump(pump, folder / "pump.csv")
    emit("vmid_v", vmid)
    emit("sequencer_band", locks[max(RATIOS)]["band"], "d")
    emit("reset_delay_ps", detector["reset"] * 1e12, ".2f")
    emit("reset_up_ps", detector["up"] * 1e12, ".2f")
    emit("reset_down_ps", detector["down"] * 1e12, ".2f")
    emit("divider_delay_ps", divider * 1e12, ".2f")
    emit("icp_fast_ua", pump.mean(FAST_CODE, vmid) * 1e6, ".3f")
    emit("icp_narrow_ua", pump.mean(NARROW_CODE, vmid) * 1e6, ".3f")

    # gain of the whole curves
    kvco_full, _ = curve_gains(osc, osc.vctrl[0], osc.vctrl[-1])
    kvco_min, kvco_max = curve_gains(osc, SPAN[0], SPAN[1])
    emit("kvco_min_full", kvco_full)
    emit("kvco_min", kvco_min)
    emit("kvco_max", kvco_max)
    emit("curve_bands", len(osc.table), "d")

    # margins and bandwidths
    fast = lock_rows(parts, FAST_CODES, locks)
    narrow = lock_rows(parts, NARROW_CODES, locks)
    write_sweep(fast + narrow, folder / "sweep.csv")
    gains = [row["gain"] for row in fast]
    emit("kvco_lock_min", min(gains))
    emit("kvco_lock_max", max(gains))
    worst, widest = worst_margin(fast), highest_bandwidth(fast)
    emit("pm_fast_deg", worst["margin"], ".2f")
    emit("pm_fast_ratio", worst["ratio"], "d")
    emit("bw_fast_mhz", widest["ugb"] / 1e6, ".3f")
    emit("bw_fast_ratio", widest["ratio"], "d")
    emit("bw_fast_min_mhz", lowest_bandwidth(fast)["ugb"] / 1e6, ".3f")
    worst = worst_margin(narrow)
    emit("pm_narrow_deg", worst["margin"], ".2f")
    emit("pm_narrow_ratio", worst["ratio"], "d")
    emit("pm_narrow_code", worst["code"], "d")
    code_one = [row for row in narrow if row["code"] == NARROW_CODE]
    emit("bw_narrow_min_mhz", lowest_bandwidth(code_one)["ugb"] / 1e6, ".3f")
    emit("bw_narrow_max_mhz", highest_bandwidth(narrow)["ugb"] / 1e6, ".3f")

    # relock, N from 12 to 13
    low_hz, high_hz = RELOCK_FROM * REF_HZ, RELOCK_TO * REF_HZ
    emit("relock_band", band, "d")
    emit("relock_vctrl_from_v", osc.vctrl_for(band, low_hz))
    emit("relock_vctrl_to_v", osc.vctrl_for(band, high_hz))
    try:
        relock_time, run = loop.relock(parts, band, RELOCK_FROM, RELOCK_TO, FAST_CODE,
                                       NARROW_CODE, load_after=LOAD_AFTER,
                                       fast_cycles=FAST_CYCLES, tolerance=RELOCK_TOL,
                                       stop=RELOCK_STOP)
    except ValueError as error:
        # no relock within the run: its length is printed as a bound, which fails the row
        if not str(error).startswith("no relock"):
            raise
        print(f"model_bench.py: relock: {error}", file=sys.stderr)
        emit("relock_us", RELOCK_STOP * 1e6, ".4f")
    else:
        emit("relock_us", relock_time * 1e6, ".4f")
        emit("relock_vctrl_peak_v", run.vctrl_peak)
        np.savetxt(folder / "relock.csv", np.array(run.history), delimiter=",",
                   header="reference_edge_s,vctrl_v")

    # ratio steps inside the band
    began_steps = time.process_time()
    steps = bands.steps_up(centre, RATIOS)
    curves = step_curves(centre, osc, band, locks, steps, vmid)
    records = step_runs(parts, steps, curves)
    write_steps(records, folder / "steps.csv")
    for code, curve in curves.items():
        curve.to_csv(folder / f"step_band{code:02d}.csv",
                     f"band {code} of the ratio steps written by benches/model_bench.py")
    emit("step_kept", sum(record["kept"] and not record["gated"] for record in records), "d")
    emit("step_gated", sum(record["kept"] and record["gated"] for record in records), "d")
    worst = highest_step(records, gated=False)
    if worst is None:
        print("model_bench.py: no step keeps its band with clk_en high", file=sys.stderr)
    else:
        emit("step_peak_ghz", worst["peak"] / 1e9)
        emit("step_peak_from", worst["ratio"], "d")
        worst = highest_step(records, gated=False, key="overshoot")
        emit("step_overshoot_pct", worst["overshoot"], ".1f")
        emit("step_overshoot_from", worst["ratio"], "d")
    worst = highest_step(records, gated=True)
    if worst is not None:
        emit("step_peak_gated_ghz", worst["peak"] / 1e9)
        emit("step_peak_gated_from", worst["ratio"], "d")
    kept = [record for record in records if record["kept"]]
    if kept:
        emit("step_peak_halved_mhz",
             max(abs(record["halved"] - record["peak"]) for record in kept) / 1e6, ".3f")
    emit("step_cpu_s", time.process_time() - began_steps, ".1f")

    # jitter; the noise runs' inputs are named apart from this bench's figures
    jitter = None if measured is None else jitter_figures(folder / "noise", measured,
                                                           detector["reset"])
    if jitter is not None:
        for name, value in jitter.items():
            if not name.startswith(("jitter_", "share_")):
                name = f"noise_{name}"
            emit(name, float(value), ".5g")

    emit("wall_s", time.time() - began, ".0f")
    emit("cpu_s", common.cpu_seconds(), ".0f")
    return 0


def run():
    try:
        return main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
