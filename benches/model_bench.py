# ----------------------------------------------------------------------------
# model_bench.py : block measurements and phase-domain model at one corner
# ----------------------------------------------------------------------------
"""Oscillator, pump, detector and divider runs feed model.loop.

The oscillator's band table comes from the oscillator runs that the benches
share, the pump's currents from DC sweeps of naiad_cp fed by naiad_bias, and
the two delays from short transients. Margins, bandwidths and the relock are then
computed by the model with those parts.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The package comes first, as benches/ holds the bench's entry of the same name.
from model import loop, measure, ngspice  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_HZ        = 1 / loop.REF_PERIOD
RATIOS        = range(8, 16)
FAST_CODES    = (4,)            # the logic clamps the fast code to 4
NARROW_CODES  = (1, 2, 3, 4)    # and the narrow code to 1 to 4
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
DRIFT_RESERVE  = 3 / 64         # the logic's reserve, 3 counts of a 64-cycle window
RELOCK_WINDOW  = 0.15           # bands centred this near the relock pair get curves
EDGE          = "20p"

# detector run: in-phase edges at 1, 5 and 9 ns, hold released at 0.3 ns
PFD_STOP      = 10e-9
PFD_STEP      = "2p"
PFD_COUNTED   = 2e-9            # edges before this are left out
PFD_EDGES     = 2

# divider run: driven at the relock's target, uic start
DIV_HZ        = RELOCK_TO * REF_HZ
DIV_STOP      = 14e-9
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
def oscillator(header, netlist, folder, start, vmid, vdd):
    """Every band at vmid, and whole curves of the bands that the model uses.

    Those are the band that the band search picks for each ratio and the
    bands near the relock pair, from which relock_band chooses. Returns the
    Oscillator and {band: frequency at vmid}.
    """
    folder = Path(folder)
    measured = common.run_split(header, netlist, folder / "centre",
                                [(band, vmid) for band in common.BANDS], start)
    centre = {band: measured[(band, vmid)] for band in common.BANDS}
    used = {pick_band(centre, ratio * REF_HZ) for ratio in RATIOS}
    middle = np.sqrt(RELOCK_FROM * RELOCK_TO) * REF_HZ
    used |= {band for band, freq in centre.items() if abs(np.log(freq / middle)) < RELOCK_WINDOW}
    vctrl = sorted(set(common.EXTRA_LOW + common.GAIN_POINTS + (vdd,)))
    curves = common.run_split(header, netlist, folder / "curves",
                              [(band, value) for band in sorted(used) for value in vctrl], start)
    table = {band: [curves[(band, value)] for value in vctrl] for band in sorted(used)}
    return loop.Oscillator(vctrl, table), centre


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
def pick_band(centre, target_hz, reserve=DRIFT_RESERVE):
    """Band that the band search picks from {band: frequency at vmid}.

    The nearest wins, and a band centred below the target is charged the
    logic's drift reserve, since the ring slows as it heats.
    """
    def distance(band):
        freq = centre[band]
        return abs(freq / target_hz - 1) + (reserve if freq < target_hz else 0.0)

    if not centre:
        raise ValueError("no band to pick from")
    return min(sorted(centre), key=distance)


def preset_band(osc, target_hz, vmid, reserve=DRIFT_RESERVE):
    """pick_band over every band of osc, read at vmid."""
    return pick_band({band: osc.freq(band, vmid) for band in osc.table}, target_hz, reserve)


def gear_sweep(parts, codes, ratios=RATIOS, centre=None):
    """Lock point, gain, current, bandwidth and margin at every code and ratio.

    centre, {band: frequency at vmid}, chooses the bands where given.
    """
    osc, rows = parts.oscillator, []
    for ratio in ratios:
        target = ratio * REF_HZ
        band = (pick_band(centre, target) if centre is not None
                else preset_band(osc, target, parts.vmid))
        if band not in osc.table:
            raise ValueError(f"band {band} was picked but has no curve")
        vctrl = osc.vctrl_for(band, target)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz")
        kvco = osc.kvco(band, vctrl)
        for code in codes:
            icp = parts.pump.mean(code, vctrl)
            ugb, margin = loop.crossover(icp, parts.filt, kvco, ratio)
            rows.append({"code": code, "ratio": ratio, "band": band, "vctrl": vctrl,
                         "gain": kvco / target, "icp": icp, "ugb": ugb, "margin": margin})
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
    """Every block run at the corner, as many ngspice runs at once as the bench has cores."""
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        settled = pool.submit(common.oscillator_start, header, netlist,
                              folder / "oscillator" / "settle")
        pump = pool.submit(common.pump_curves, header, netlist, folder / "pump", vdd)
        start, pump = settled.result(), pump.result()
    osc, centre = oscillator(header, netlist, folder / "oscillator", start,
                             start[0]["vmid"], vdd)
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        detector = pool.submit(reset_delay, header, netlist, folder / "detector", vdd)
        divider = pool.submit(divider_delay, header, netlist, folder / "divider", vdd)
        detector, divider = detector.result(), divider.result()
    return start, osc, centre, pump, detector, divider


def jitter_figures(header, netlist, folder, vdd, osc, centre, reset):
    """Figures of benches/noise.py at this corner, or None where it is not run."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is not None and corner not in JITTER_CORNERS:
        print(f"model_bench.py: no jitter estimate at {corner}, the row is judged at "
              f"{', '.join(JITTER_CORNERS)}", file=sys.stderr)
        return None
    import noise
    # the estimate's band is the one the band search picks for 3.75 GHz
    band = pick_band(centre, max(RATIOS) * REF_HZ)
    picked = loop.Oscillator(osc.vctrl, {band: osc.table[band]})
    result = noise.jitter(header, netlist, folder, vdd, table=picked, reset_delay=reset)
    figures = result["figures"]
    if "jitter_ps" not in figures:
        raise ngspice.SimulationError("noise.jitter gave no jitter_ps")
    for name, value in figures.items():
        if not np.isfinite(float(value)):
            raise ngspice.SimulationError(f"noise.jitter gave {name} = {value}")
    if "curves" in result:
        noise.write_curves(result["curves"], Path(folder) / "phase_noise.csv")
    return figures


def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = common.corner_vdd(header)
    filt = loop.Filter.at(common.corner_param(header, "rscale"), common.corner_param(header, "cscale"))
    began = time.time()

    # blocks
    start, osc, centre, pump, detector, divider = measure_blocks(header, netlist, folder, vdd)
    vmid = start[0]["vmid"]
    parts = loop.Parts(osc, pump, filt, vmid=vmid, reset_delay=detector["reset"],
                       divider_delay=divider)
    osc.to_csv(folder / "band_table.csv", "band table written by benches/model_bench.py")
    write_pump(pump, folder / "pump.csv")
    emit("vmid_v", vmid)
    emit("reset_delay_ps", detector["reset"] * 1e12, ".2f")
    emit("reset_up_ps", detector["up"] * 1e12, ".2f")
    emit("reset_down_ps", detector["down"] * 1e12, ".2f")
    emit("divider_delay_ps", divider * 1e12, ".2f")
    emit("icp_fast_ua", pump.mean(FAST_CODE, vmid) * 1e6, ".3f")
    emit("icp_narrow_ua", pump.mean(NARROW_CODE, vmid) * 1e6, ".3f")

    # margins and bandwidths
    fast = gear_sweep(parts, FAST_CODES, centre=centre)
    narrow = gear_sweep(parts, NARROW_CODES, centre=centre)
    write_sweep(fast + narrow, folder / "sweep.csv")
    gains = [row["gain"] for row in fast]
    emit("kvco_min", min(gains))
    emit("kvco_max", max(gains))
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
    band = relock_band(osc, low_hz, high_hz, vmid)
    if band is None:
        raise ValueError(f"no band holds both {low_hz / 1e9:g} and {high_hz / 1e9:g} GHz")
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

    # jitter; the noise runs' inputs are named apart from this bench's figures
    jitter = jitter_figures(header, netlist, folder / "noise", vdd, osc, centre,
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
