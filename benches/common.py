# ----------------------------------------------------------------------------
# common.py : what the command benches share
# ----------------------------------------------------------------------------
"""Deck heads, settled starts, the ring's start and shared runs of the benches.

Every command bench imports this module and no other bench, so a change to
one bench cannot move another's figures. It holds:

- the corner's values and each bench's pool of ngspice runs;
- the settled start: naiad_bias needs 33 to 55 ns to wake up, and the whole
  PLL costs about a minute for every 10 ns, so the bias, pump, filter and
  V-to-I are settled alone in a copy of the run's deck with the ring cut
  down to its mirrors and the clocked blocks left out; the node voltages at
  the end go into the run's .ic lines;
- the oscillator deck (bias, V-to-I and ring with real loads) and its runs
  of (band, vctrl) points;
- every band's frequency at vmid and the band that the band search takes
  from it, which every bench that locks the loop must use;
- the codes driven through the project's inverter, the step limits of the
  loop decks and the reading of their transient records;
- the pump's DC curves against vctrl, fed by naiad_bias.
"""

import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import bands, loop, ngspice, oscillator

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------
SETTLE_STOP = 600e-9
SETTLE_CHECK = 500e-9
SETTLE_TOL = 0.2e-3         # V, largest move over the last 100 ns
RING_CUT = {"ring1", "ring2", "ring3", "ring4", "ring5", "tap", "tap_top", "out"}
CLOCKED = ("xpfd", "xdiv", "xgate", "xout")
SUPPLIES = ("vdd", "vdrive")
# The bypass timers' latch nodes, held at their settled rail with the bias:
# left free, they stopped the oscillator's operating point at ff.
TIMER_NODES = ("xvi.wake", "xring.wake")

# ----------------------------------------------------------------------------
# Oscillator points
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
BAND_RATIO  = 2.55          # geometric bound of every band at 0 V, held at ss
LOAD_CAP    = "20f"         # tile clock buffer
SENSED      = ("vsense_vi", "vsense_ring")
BAND_FLOOR  = 0.9           # least frequency of a band over the band above, at vmid
HELD        = ("xbias.", "bias_", "ibias_", "vmid") + TIMER_NODES

# ----------------------------------------------------------------------------
# Loop decks
# ----------------------------------------------------------------------------
STEPS = {"ff": ("3p", "4p")}
DEFAULT_STEPS = ("5p", "5p")    # 50 steps a cycle at 3.75 GHz
FULL_STEP = "3p"

# ----------------------------------------------------------------------------
# Pump curves
# ----------------------------------------------------------------------------
PUMP_CODES    = range(1, 8)
PUMP_POINTS   = 13              # 0 V to vdd
BIAS_HOLD     = 0.05            # largest bias move over a sweep, relative


# ----------------------------------------------------------------------------
# Corner and CPU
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


def corner_param(header, name):
    """rscale or cscale of the corner, from signoff's variable or the header."""
    key = f"SIGNOFF_{name.upper()}"
    if key in os.environ:
        return float(os.environ[key])
    match = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.I)
    if not match:
        raise ngspice.SimulationError(f"{header}: no {name} parameter")
    return float(match.group(1))


def pool_size():
    """ngspice runs that a bench keeps going at once, NAIAD_POOL (1 if unset).

    make test gives signoff the machine's cores over this pool as its -j, so
    the benches that signoff runs side by side, each with its own pool, keep
    about one ngspice run a core.
    """
    text = os.environ.get("NAIAD_POOL", "1")
    if not text.isdigit() or int(text) < 1:
        raise ngspice.SimulationError(f"NAIAD_POOL = {text!r} is not a count of runs")
    return int(text)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------
def statements(text):
    """Join continuation lines, so each statement is one string."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """The .subckt ... .ends block of one cell, as statements."""
    block, inside = [], False
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return block
    raise ngspice.SimulationError(f"no subcircuit {name}")


def ring_mirrors(ring_text):
    """naiad_ring cut down to its mirrors and band inverters, as naiad_ring_bias.

    Its ports and the names of the nodes it keeps are those of naiad_ring,
    so the settled values apply to the whole ring.
    """
    kept = []
    for line in subcircuit(ring_text, "naiad_ring"):
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            kept.append(line.replace(words[1], "naiad_ring_bias", 1))
        elif head.startswith("x"):
            continue
        elif head.startswith(("n", "c")) and RING_CUT & {word.lower() for word in words[1:5]}:
            continue
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def quiet_pll(pll_text):
    """naiad_pll without its clocked blocks, the ring cut to its mirrors.

    The detector's outputs are held idle, so the pump sits at its operating
    point with both switches off.
    """
    kept = []
    for line in subcircuit(pll_text, "naiad_pll"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head in CLOCKED:
            continue
        if head == "xring":
            line = re.sub(r"\bnaiad_ring\b", "naiad_ring_bias", line)
        if head == ".ends":
            kept += ["Vidle_up   up   vss 0",
                     "Vidle_upb  upb  vss {vdd}",
                     "Vidle_dn   dn   vss 0",
                     "Vidle_dnb  dnb  vss {vdd}"]
        kept.append(line)
    return "\n".join(kept) + "\n"


# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------
def operating_point(header, cells_file, top, folder, prefixes, floating=()):
    """Settle the deck `top` (lines) and return its final node voltages.

    Only nodes whose names start with one of `prefixes` are returned, with
    the final branch currents of every source, leaving out the nodes named
    in `floating` (driven only by blocks the deck leaves out). The run fails
    unless every returned node moved by under SETTLE_TOL over its last 100 ns.
    """
    folder = Path(folder)
    lines = ["naiad-step operating point", f".include {header}", f".include {cells_file}"]
    lines += [ramped(line) for line in top]
    lines += [
        "* The zero start stopped with a time step too small at the rail on",
        "* driver outputs under the default reltol, and at ff on the bias cell's",
        "* pd_b during its wake-up under the default chgtol.",
        ".option method=trap reltol=1e-4 chgtol=1e-18",
        ".control",
        f"tran 1n {SETTLE_STOP:.4e} {SETTLE_CHECK:.4e} 1n uic",
        "set filetype=ascii",
        "write settle.raw",
        "echo naiad_run_complete",
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(lines) + "\n", folder, name="settle")
    voltages, currents = ngspice.read_raw(folder / "settle.raw")
    waves = {name: wave for name, wave in voltages.items()
             if name.lower().startswith(tuple(prefixes)) and name.lower() not in floating}
    if not waves:
        raise ngspice.SimulationError(f"{folder}: no node under {prefixes}")
    nodes = {name: float(wave[-1]) for name, wave in waves.items()}
    currents = {name: float(wave[-1]) for name, wave in currents.items()}
    moved = max(float(abs(wave[-1] - wave[0])) for wave in waves.values())
    if moved > SETTLE_TOL:
        raise ngspice.SimulationError(
            f"{folder}: operating point still moving ({moved * 1e3:.3f} mV in 100 ns)")
    return nodes, currents


def ramped(line):
    """A supply source ramped up over 1 ns, as the run starts from zero volts.

    Drivers switched hard from the zero start stopped the run at its first
    time point.
    """
    words = line.split()
    if len(words) == 4 and words[0].lower() in SUPPLIES and words[2] == "0":
        return f"{words[0]} {words[1]} 0 PWL(0 0 1n {words[3]})"
    return line


def ic_lines(nodes, per_line=4):
    """.ic statements for a dict of node voltages."""
    items = [f"v({name})={value:.6f}" for name, value in sorted(nodes.items())]
    lines = []
    for start in range(0, len(items), per_line):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(items[start:start + per_line]))
    return lines


def ring_start_ic(ring, vdd):
    """.ic line that alternates the ring's five nodes, so it starts at once.

    ring is the ring instance's path, such as xring or xpll.xring.
    """
    return ".ic " + " ".join(f"v({ring}.ring{stage})={0 if stage % 2 else vdd}"
                             for stage in range(1, 6))


# ----------------------------------------------------------------------------
# Oscillator deck and its points
# ----------------------------------------------------------------------------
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


def top_lines(vdd, quiet=False, pd="0"):
    """Bias, V-to-I and ring with their pd on net pd; quiet cuts the ring to
    its mirrors."""
    ring = "naiad_ring_bias" if quiet else "naiad_ring"
    lines = [
        f"Vdd   vdd   0 {vdd}",
        "Vctrl vctrl 0 0.35",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += [
        "* Unused bias output parked on a source so its mirror stays in saturation",
        f"Xbias       ibias_cp bias_vi bias_ring vmid {pd} vdd 0 naiad_bias",
        "Vpark_cp    ibias_cp  0 0.3",
        "Vsense_vi   bias_vi   ibias_vi   0",
        "Vsense_ring bias_ring ibias_ring 0",
        f"Xvi   vctrl itune ibias_vi {pd} vdd 0 naiad_vi",
        f"Xring band0 band1 band2 band3 itune ibias_ring {pd} out vdd 0 {ring}",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("bias_vi", "bias_ring", "ibias_vi", "ibias_ring", "itune", "out",
                          "vmid")]
    return lines


def oscillator_start(header, netlist, folder):
    """Settled bias and V-to-I at vctrl = 0.35 V, band 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "settle_cells.sp"
    cells.write_text(Path(netlist).read_text()
                     + ring_mirrors((ROOT / "spice" / "naiad_ring.sp").read_text()))
    top = top_lines(corner_vdd(header), quiet=True)
    nodes, currents = operating_point(header, cells, top, folder, HELD)
    return nodes, {name: currents[name] for name in SENSED}


def deck_head(header, netlist, vdd, start, pd="0"):
    includes, loads = load_lines(netlist)
    lines = [
        "vco oscillator with its loads",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_ring.sp'}",
    ]
    lines += [f".include {path}" for path in includes]
    lines += [""] + top_lines(vdd, pd=pd) + loads
    lines += [
        "",
        "* The bias nodes are held at their settled values while the operating",
        "* point is found, since the reference has a second, dead state. The",
        "* ring's nodes alternate so it starts at once.",
        "* The bypass timers' latch nodes are held at their settled rail as well.",
        "* Left free, they stopped gmin stepping at ff, and where source stepping",
        "* failed as well the operating point ran into NaN on every node.",
    ]
    lines += ic_lines(start)
    lines.append(ring_start_ic("xring", vdd))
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


def run_split(header, netlist, folder, points, start, workers=None, **options):
    """Share the points between decks run side by side, one a worker."""
    workers = workers or pool_size()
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
# Band table at vmid
# ----------------------------------------------------------------------------
def centre_frequencies(sample, chains=1):
    """Every band at vmid, from the top band down, in chains side by side.

    sample(band, bound) returns the band's frequency at vmid, counted over
    a window sized for the lower bound. The bands are cut into `chains`
    runs of neighbours, each run from its top band down. Each band is
    bounded first by the band above it in its chain, and a band that falls
    short of that, or heads its chain, takes its bound from the slowest
    corner at 0 V, which costs it a longer window.
    """
    def chain(codes):
        centre, above = {}, None
        for band in codes:
            slowest = SLOWEST_HZ * BAND_RATIO ** (band / max(BANDS))
            bound = slowest if above is None else max(slowest, BAND_FLOOR * above)
            try:
                centre[band] = sample(band, bound)
            except ngspice.SimulationError:
                if bound == slowest:
                    raise
                centre[band] = sample(band, slowest)
            above = centre[band]
        return centre

    # chains of about equal length in time: a band's run lasts about one
    # period of its slowest point
    codes = sorted(BANDS, reverse=True)
    spans = np.cumsum([stop_time(band) for band in codes])
    cuts = [0] + [int(np.searchsorted(spans, spans[-1] * index / chains)) + 1
                  for index in range(1, chains)] + [len(codes)]
    centre = {}
    with ThreadPoolExecutor(max_workers=chains) as pool:
        for part in pool.map(chain, [codes[low:high] for low, high in zip(cuts, cuts[1:])]):
            centre.update(part)
    return centre


def band_centres(header, netlist, folder, start, vmid):
    """Every band's frequency at vmid, one stepped-level run a band, in as
    many chains as the bench's pool.

    The chains follow the pool, so benches run with the same NAIAD_POOL
    measure the same windows and read the same frequencies.
    """
    folder = Path(folder)
    return centre_frequencies(
        lambda band, bound: run_levels(header, netlist, folder / f"band{band:02d}", band,
                                       [vmid], [bound], start)[0],
        chains=pool_size())


def sequencer_band(centre, ratio):
    """Band that the band search takes for ratio, from a table counted at ratio."""
    band = bands.choose_band(bands.table_counts(centre, ratio), ratio, ratio)
    if band is None:
        raise ValueError(f"no band within half a span of N = {ratio}")
    return band


def confirm_band(used, centre, ratio):
    """Print the band search's own band as sequencer_band, and fail unless
    the bench locks ratio in it."""
    chosen = sequencer_band(centre, ratio)
    print(f"sequencer_band = {chosen}", flush=True)
    if used != chosen:
        raise ValueError(f"N = {ratio} is locked in band {used}, but the band search takes "
                         f"band {chosen} from the same table")
    return chosen


# ----------------------------------------------------------------------------
# Codes, step limits and transient records of the loop decks
# ----------------------------------------------------------------------------
def driven(name, levels, quiet=False):
    """A code through the project's own inverter; levels is [(time, bit)].

    quiet holds the code at its first level from an ideal source, for the
    operating-point runs, whose zero start stalled at the drivers' outputs.
    """
    if quiet:
        return f"V{name} {name} 0 {'{vdd}' if levels[0][1] else '0'}\n"
    points = []
    for index, (at, bit) in enumerate(levels):
        value = "0" if bit else "{vdd}"
        if index:
            points.append(f"{at:.6e} {previous}")
            at += 20e-12
        points.append(f"{at:.6e} {value}")
        previous = value
    return (f"V{name} {name}_src 0 PWL({' '.join(points)})\n"
            f"X{name} {name}_src {name} vdrive 0 naiad_inv\n")


def clock_lines(period, out, supply, edge=20e-12):
    """A clock at 1/period on out, from a source through two of the project's
    inverters on supply, as the divider's input in its benches."""
    return [f"Vclk   clk   0 PULSE(0 {{vdd}} 0 {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})",
            f"Xclk1  clk   clkb {supply} 0 naiad_inv",
            f"Xclk2  clkb  {out}  {supply} 0 naiad_inv",
            "Cw_clkb clkb 0 {cwire}", f"Cw_{out}  {out}  0 {{cwire}}"]


def div_loads(supply):
    """div_clk as in naiad_pll: the detector's input and the logic's clock root.

    The detector's input stage is a two-fin inverter, the size of naiad_inv.
    """
    return ["Xdetector   div    detector    " + supply + " 0 naiad_inv",
            "Xclock_root div    clock_root  " + supply + " 0 naiad_inv",
            "Xack_load   n_ack  ack_load    " + supply + " 0 naiad_inv",
            "Cw_div        div        0 {cwire}",
            "Cw_n_ack      n_ack      0 {cwire}",
            "Cw_detector   detector   0 {cwire}",
            "Cw_clock_root clock_root 0 {cwire}",
            "Cw_ack_load   ack_load   0 {cwire}"]


def steps():
    """Step limits of the whole-PLL runs and the settling run at this corner.

    The whole transistor run takes FULL_STEP, and so do its snapshot and pilots,
    since the ring's frequency moves with the step limit.
    """
    whole, settling = STEPS.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_STEPS)
    return (FULL_STEP if os.environ.get("NAIAD_LOOP_FULL") else whole), settling


def read_waves(folder, columns, stop):
    path = Path(folder) / "waves.txt"
    if not path.is_file():
        raise ngspice.SimulationError(f"missing waveform file {path}")
    waves = np.loadtxt(path, ndmin=2)
    if waves.shape[1] != len(columns) + 1:
        raise ngspice.SimulationError(f"{path}: {waves.shape[1]} columns, "
                                      f"expected {len(columns) + 1}")
    if waves[-1, 0] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{path}: the run stopped at {waves[-1, 0]:.4e} s")

    # ngspice repeats a time point at breakpoints: keep the later sample
    waves = waves[np.append(np.diff(waves[:, 0]) > 0, True)]
    named = {"time": waves[:, 0]}
    named.update({name: waves[:, index + 1] for index, name in enumerate(columns)})
    return named


def run_timed(deck, folder, timeout):
    """Run a deck, return its analysis seconds and time points from its log."""
    ngspice.run(deck, folder, timeout=timeout)
    return run_cost(Path(folder) / "run.log")


def run_cost(log):
    """Analysis seconds and accepted time points that `rusage all` printed."""
    seconds = points = None
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time"):
            seconds = float(line.split("=")[-1])
        elif line.startswith("Accepted timepoints"):
            points = int(line.split("=")[-1])
    if seconds is None or points is None:
        raise ngspice.SimulationError(f"{log}: no run time or time points")
    return seconds, points


# ----------------------------------------------------------------------------
# Pump curves, fed by naiad_bias
# ----------------------------------------------------------------------------
def junctions(fins):
    """Source and drain junction areas and perimeters of a device of `fins` fins."""
    return (f"asej={{{fins}*jarea}} adej={{{fins}*jarea}} "
            f"psej={{{fins}*jperim}} pdej={{{fins}*jperim}}")


def driver(name, level):
    """A static level through the project's own inverter; level is the pin's."""
    source = "0" if level else "{vdd}"
    return [f"V{name}_in {name}_in 0 {source}",
            f"X{name}_drive {name}_in {name} vdd 0 naiad_inv",
            f"Cw_{name}_in {name}_in 0 {{cwire}}",
            f"Cw_{name} {name} 0 {{cwire}}"]


def bias_lines():
    """naiad_bias with pd low, its other outputs into their receivers' diodes."""
    lines = driver("pd", 0)
    lines += [
        "Xbias      bias_cp bias_vi bias_ring vmid pd vdd 0 naiad_bias",
        "Vsense     bias_cp ibias 0",
        f"Nvi_load   bias_vi bias_vi 0 0 nmos_slvt nfin=4 l=42n {junctions(4)} "
        "delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}",
        f"Nring_load bias_ring bias_ring 0 0 nmos_slvt nfin=4 l=42n {junctions(4)} "
        "delvtrand={mm*mmsig1/sqrt(4)*agauss(0,1,1)}",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}"
              for net in ("bias_cp", "bias_vi", "bias_ring", "ibias", "vmid")]
    return lines


def gear_lines(code):
    lines = []
    for bit in range(3):
        lines += driver(f"gear{bit}", code >> bit & 1)
    return lines


def gear_alters(code, vdd):
    return [f"alter vgear{bit}_in dc={0 if code >> bit & 1 else vdd}" for bit in range(3)]


def pump_deck(header, netlist, vdd, codes, points):
    """Pump fed by naiad_bias, output held by a source, swept 0 V to vdd."""
    step = vdd / (points - 1)
    lines = [
        "naiad_cp currents against vctrl for every gear code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'naiad_cp.sp'}",
        "",
        f"Vdd vdd 0 {vdd}",
    ]
    lines += bias_lines()
    for name in ("up", "upb", "dn", "dnb"):
        lines += driver(name, 0)
    lines += gear_lines(0)
    lines += [
        "Xcp  up upb dn dnb gear0 gear1 gear2 out ibias vdd 0 naiad_cp",
        "Vout out 0 0.35",
        "Cw_out out 0 {cwire}",
        "",
        ".control",
        "set num_threads=1",
        "* The bias's start-up leg leaves no DC solution at zero current, so op",
        "* finds the working point, and each sweep starts from it.",
        "op",
        "let bias_op_a = i(vsense)",
        'echo "bias_op_a = $&bias_op_a"',
    ]
    for code in codes:
        lines += gear_alters(code, vdd)
        for direction, levels in (("up", (1, 0)), ("down", (0, 1))):
            up, down = levels
            lines += [
                f"alter vup_in dc={0 if up else vdd}",
                f"alter vupb_in dc={vdd if up else 0}",
                f"alter vdn_in dc={0 if down else vdd}",
                f"alter vdnb_in dc={vdd if down else 0}",
                # a stop a hair past vdd keeps the last point against rounding
                f"dc vout 0 {vdd + step * 1e-3:.9e} {step:.9e}",
                f"wrdata {direction}_{code}.txt i(vout) i(vsense)",
            ]
    lines += ["echo naiad_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def read_curves(folder, codes, vdd, points, bias):
    """Pump from the sweep files: up and down magnitudes by code, code 0 idle.

    Every sweep must hold `points` points from 0 V to vdd at the same
    voltages, and keep the bias within BIAS_HOLD of its operating point,
    the current `bias`.
    """
    folder = Path(folder)
    if not bias > 0:
        raise ngspice.SimulationError(f"{folder}: no bias current at the operating point")
    vctrl, up, down = None, {}, {}
    for code in codes:
        for direction, sign, store in (("up", 1, up), ("down", -1, down)):
            path = folder / f"{direction}_{code}.txt"
            waves = ngspice.read_wrdata(path, ["out", "ibias"])
            sweep = waves["time"]
            if sweep.size != points or abs(sweep[0]) > 1e-9 or abs(sweep[-1] - vdd) > 1e-6:
                raise ngspice.SimulationError(
                    f"{path}: {sweep.size} points from {sweep[0]:g} to {sweep[-1]:g} V, "
                    f"expected {points} from 0 to {vdd:g} V")
            if vctrl is None:
                vctrl = sweep
            elif not np.allclose(sweep, vctrl, atol=1e-9):
                raise ngspice.SimulationError(f"{path}: sweep points differ between runs")
            moved = np.max(np.abs(waves["ibias"] / bias - 1))
            if moved > BIAS_HOLD:
                raise ngspice.SimulationError(
                    f"{path}: the bias current moved by {100 * moved:.1f} % in the sweep")
            store[code] = sign * waves["out"]
    up[0] = np.zeros(vctrl.size)
    down[0] = np.zeros(vctrl.size)
    return loop.Pump(vctrl, up, down)


def pump_curves(header, netlist, folder, vdd, codes=PUMP_CODES, points=PUMP_POINTS):
    """Up and down current magnitudes of naiad_cp against vctrl, as loop.Pump."""
    folder = Path(folder)
    codes = list(codes)
    if not codes or min(codes) < 1 or max(codes) > 7 or points < 2:
        raise ValueError("pump codes run from 1 to 7, with at least two points")
    figures = ngspice.run(pump_deck(header, netlist, vdd, codes, points), folder, name="pump")
    if "bias_op_a" not in figures:
        raise ngspice.SimulationError(f"{folder}: no bias current printed")
    return read_curves(folder, codes, vdd, points, figures["bias_op_a"])




# ----------------------------------------------------------------------------
# Stepped control levels
# ----------------------------------------------------------------------------
LEVEL_START   = 0.25e-9     # ring start skipped before the first level
LEVEL_SETTLE  = 0.3e-9      # skipped after each step of vctrl
LEVEL_RAMP    = 20e-12
LEVEL_PAIRS   = 1           # pairs of periods counted at each level
LEVEL_SPARE   = 1.1         # periods allowed before the first counted edge
# Without gmin stepping the operating point took 170 Newton iterations
# instead of about 1,400 at ss, with the same frequencies. Where source
# stepping fails instead, the deck is run again with the default options.
GMIN_OFF      = ".option gminsteps=0"


def level_windows(bounds):
    """(start, end) of each level's counting window, from a lower bound on
    the frequency at each level."""
    windows, time = [], 0.0
    for index, bound in enumerate(bounds):
        if not bound > 0:
            raise ValueError("a level needs a positive frequency bound")
        start = time + (LEVEL_START if index == 0 else LEVEL_SETTLE)
        end = start + (2 * LEVEL_PAIRS + LEVEL_SPARE) / bound
        windows.append((start, end))
        time = end
    return windows


def level_source(levels, windows):
    """PWL control source that holds each level over its window."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        step = windows[index - 1][1]
        points += [f"{step:.6e} {levels[index - 1]:.6f}",
                   f"{step + LEVEL_RAMP:.6e} {levels[index]:.6f}"]
    return f"Vctrl vctrl 0 PWL({' '.join(points)})"


def pair_frequency(edges):
    """Frequency over the most whole pairs of periods among rising edges.

    The divider's first cell loads every other ring period, so a pair
    holds one period of each kind.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges, a pair of periods needs 3")
    last = 2 * ((edges.size - 1) // 2)
    return last / (edges[last] - edges[0])


def run_quick_start(lines, folder, name):
    """Run an oscillator deck without gmin stepping, and with it where that fails."""
    control = lines.index(".control")
    try:
        ngspice.run("\n".join(lines[:control] + [GMIN_OFF] + lines[control:]), folder,
                    name=name)
    except ngspice.SimulationError:
        ngspice.run("\n".join(lines), folder, name=name)


def level_deck(header, netlist, vdd, start, band, levels, windows):
    lines = deck_head(header, netlist, vdd, start)
    control = lines.index(".control")
    head = [level_source(levels, windows) if line.startswith("Vctrl") else line
            for line in lines[:control]]
    lines = head + [".control"]
    lines += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"tran {STEP} {windows[-1][1]:.6e} 0 {STEP}",
              "wrdata levels.txt v(out)",
              "echo naiad_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def run_levels(header, netlist, folder, band, levels, bounds, start):
    """Frequencies of one band at several control voltages in one transient.

    levels are visited in the order given, each held until a pair of
    periods has passed at its lower bound in bounds (Hz). start is (node
    voltages, settled sense currents). Returns one frequency a level.
    """
    folder = Path(folder)
    vdd = corner_vdd(header)
    if not levels or len(levels) != len(bounds):
        raise ValueError("every level needs one frequency bound")
    windows = level_windows(bounds)
    deck = level_deck(header, netlist, vdd, start[0], band, levels, windows)
    run_quick_start(deck.split("\n"), folder, "levels")
    waves = ngspice.read_wrdata(folder / "levels.txt", ["out"])
    keep = np.append(np.diff(waves["time"]) > 0, True)
    if waves["time"][-1] < windows[-1][1] * (1 - 1e-6):
        raise ngspice.SimulationError(f"{folder}: the run stopped at {waves['time'][-1]:.4e} s")
    edges = oscillator.rising_crossings(waves["time"][keep], waves["out"][keep], vdd / 2)
    result = []
    for level, (begin, end) in zip(levels, windows):
        try:
            result.append(pair_frequency(edges[(edges >= begin) & (edges <= end)]))
        except ValueError as error:
            raise ngspice.SimulationError(
                f"{folder}: band {band} at {level:.4f} V: {error}") from error
    return result
