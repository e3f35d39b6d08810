# ----------------------------------------------------------------------------
# loop.py : phase-domain model of the charge-pump loop
# ----------------------------------------------------------------------------
"""Times in seconds, frequencies in hertz, currents in amps, voltages in volts.

The linear part gives the open-loop gain with half a reference period of
sampling delay. The large-signal part steps detector, pump, filter,
oscillator and divider from event to event, with the pump current and the
oscillator frequency taken as functions of vctrl from 0 V to vdd.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

REF_PERIOD = 4e-9
PUMP_UNIT  = 20e-6      # one branch unit
MAX_PIECE  = 50e-12     # longest step with the pump on or the filter moving
IDLE_PIECE = 250e-12    # longest step with the pump off
F_LOW      = 1e3        # crossover search range
F_HIGH     = 1e9


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _positive(value, name):
    number = float(value)
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a finite positive number")
    return number


def _curve(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a 1-D finite array of at least two points")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} points, not {size}")
    return array


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
@dataclass
class Filter:
    """R in series with C1, C2 across; values already scaled to the corner."""

    r: float = 7e3
    c1: float = 22e-12
    c2: float = 0.37e-12

    def __post_init__(self):
        self.r = _positive(self.r, "r")
        self.c1 = _positive(self.c1, "c1")
        self.c2 = _positive(self.c2, "c2")

    @classmethod
    def at(cls, rscale=1.0, cscale=1.0):
        return cls(7e3 * rscale, 22e-12 * cscale, 0.37e-12 * cscale)

    @property
    def tau(self):
        """Time constant of the charge moving between C2 and C1."""
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, s):
        ctot = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * ctot * (1 + s * self.tau))

    def step(self, vctrl, vseries, current, dt):
        """vctrl and the C1 voltage after dt with a constant pump current."""
        ctot = self.c1 + self.c2
        charge = self.c1 * vseries + self.c2 * vctrl + current * dt
        settled = current * self.tau / self.c2
        gap = settled + (vctrl - vseries - settled) * np.exp(-dt / self.tau)
        return (charge + self.c1 * gap) / ctot, (charge - self.c2 * gap) / ctot


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def open_loop(freq, icp, filt, kvco, ratio, delay=REF_PERIOD / 2):
    """Open-loop gain at freq; kvco in Hz/V, icp the pump current."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (icp / (2 * np.pi) * filt.impedance(s) * 2 * np.pi * kvco / s / ratio
            * np.exp(-s * delay))


def phase_deg(freq, filt, delay=REF_PERIOD / 2):
    """Phase of the open-loop gain, unwrapped, in degrees."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return np.degrees(-np.pi + np.arctan(omega * filt.r * filt.c1)
                      - np.arctan(omega * filt.tau) - omega * delay)


def crossover(icp, filt, kvco, ratio, delay=REF_PERIOD / 2):
    """Unity-gain bandwidth in Hz and phase margin in degrees."""
    icp, kvco, ratio = (_positive(value, name) for value, name in
                        ((icp, "icp"), (kvco, "kvco"), (ratio, "ratio")))

    def excess(log_freq):
        return np.log(abs(open_loop(10 ** log_freq, icp, filt, kvco, ratio, delay)))

    low, high = np.log10(F_LOW), np.log10(F_HIGH)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 1 GHz")
    ugb = 10 ** brentq(excess, low, high, xtol=1e-9)
    return ugb, 180.0 + float(phase_deg(ugb, filt, delay))


def closed_loop(freq, icp, filt, kvco, ratio, delay=REF_PERIOD / 2):
    """Reference-to-output transfer divided by N (low-pass, 1 at DC)."""
    gain = open_loop(freq, icp, filt, kvco, ratio, delay)
    return gain / (1 + gain)


# ----------------------------------------------------------------------------
# Measured curves
# ----------------------------------------------------------------------------
@dataclass
class Oscillator:
    """Band table: frequency of every band at common control voltages.

    Between points ln f is interpolated linearly, and outside them the end
    points are held, as the ring saturates there.
    """

    vctrl: np.ndarray
    table: dict

    def __post_init__(self):
        self.vctrl = _curve(self.vctrl, "vctrl")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("vctrl is not strictly increasing")
        if not self.table:
            raise ValueError("the band table is empty")
        self.table = {int(band): _curve(freqs, f"band {band}", self.vctrl.size)
                      for band, freqs in self.table.items()}
        for band, freqs in self.table.items():
            if np.any(freqs <= 0):
                raise ValueError(f"band {band} holds a frequency that is not positive")
        self._log = {band: np.log(freqs) for band, freqs in self.table.items()}

    @classmethod
    def from_csv(cls, path, scale=1e9):
        rows = [line.split(",") for line in Path(path).read_text().splitlines()
                if line.strip() and not line.startswith("#")]
        if len(rows) < 2 or rows[0][0].strip() != "band":
            raise ValueError(f"{path}: no band table header")
        vctrl = [float(value) for value in rows[0][1:]]
        table = {}
        for row in rows[1:]:
            if len(row) != len(vctrl) + 1:
                raise ValueError(f"{path}: row {row[0]} has {len(row) - 1} values")
            table[int(row[0])] = [float(value) * scale for value in row[1:]]
        return cls(vctrl, table)

    def to_csv(self, path, title):
        """Write the table as from_csv reads it, in GHz, under a comment line."""
        lines = [f"# {title}, GHz", "band," + ",".join(f"{value:.4f}" for value in self.vctrl)]
        lines += [f"{band}," + ",".join(f"{freq / 1e9:.5f}" for freq in self.table[band])
                  for band in sorted(self.table)]
        Path(path).write_text("\n".join(lines) + "\n")

    def freq(self, band, vctrl):
        return float(np.exp(np.interp(vctrl, self.vctrl, self._log[band])))

    def kvco(self, band, vctrl, dv=5e-3):
        """Local gain in Hz/V.

        The difference is taken inside the table, since the end points are
        held and a step across an end would halve the gain.
        """
        low = max(vctrl - dv, self.vctrl[0])
        high = min(vctrl + dv, self.vctrl[-1])
        if high <= low:
            raise ValueError(f"{vctrl} V lies outside the table")
        return (self.freq(band, high) - self.freq(band, low)) / (high - low)

    def vctrl_for(self, band, target):
        """Control voltage that gives target in band, or None outside its range."""
        logs = self._log[band]
        if np.any(np.diff(logs) <= 0):
            raise ValueError(f"band {band} does not rise with vctrl")
        goal = np.log(target)
        if not logs[0] <= goal <= logs[-1]:
            return None
        return float(np.interp(goal, logs, self.vctrl))


@dataclass
class Pump:
    """Up and down current magnitudes against vctrl for every gear code."""

    vctrl: np.ndarray
    up: dict
    down: dict

    def __post_init__(self):
        self.vctrl = _curve(self.vctrl, "vctrl")
        if not self.up:
            raise ValueError("the pump holds no gear code")
        if set(self.up) != set(self.down):
            raise ValueError("up and down hold different gear codes")
        self.up = {int(code): _curve(v, f"up {code}", self.vctrl.size)
                   for code, v in self.up.items()}
        self.down = {int(code): _curve(v, f"down {code}", self.vctrl.size)
                     for code, v in self.down.items()}

    @classmethod
    def nominal(cls, vdd=0.7, unit=PUMP_UNIT):
        vctrl = [0.0, vdd]
        up = {code: [code * unit] * 2 for code in range(8)}
        return cls(vctrl, up, {code: list(values) for code, values in up.items()})

    def current(self, code, vctrl, up, down):
        """Net current into vctrl, none past the rails at the table's ends."""
        total = 0.0
        if up:
            total += np.interp(vctrl, self.vctrl, self.up[code])
        if down:
            total -= np.interp(vctrl, self.vctrl, self.down[code])
        if (vctrl >= self.vctrl[-1] and total > 0) or (vctrl <= self.vctrl[0] and total < 0):
            return 0.0
        return float(total)

    def rails(self, vctrl):
        return float(np.clip(vctrl, self.vctrl[0], self.vctrl[-1]))

    def mean(self, code, vctrl):
        return 0.5 * float(np.interp(vctrl, self.vctrl, self.up[code])
                           + np.interp(vctrl, self.vctrl, self.down[code]))


@dataclass
class Parts:
    """Every block's measured behaviour at one corner."""

    oscillator: Oscillator
    pump: Pump
    filt: Filter = field(default_factory=Filter)
    vmid: float = 0.35
    reset_delay: float = 40e-12      # detector, both outputs high
    divider_delay: float = 0.0       # last counted ring edge to div_clk
    preset_r: float = 200.0          # pass gate to vmid
    leakage: float = 0.0             # into vctrl, pump idle


# ----------------------------------------------------------------------------
# Large-signal loop
# ----------------------------------------------------------------------------
class Loop:
    """Detector, pump, filter, oscillator and divider stepped in time.

    The reference rises at ref_start + k T (+ ref_offset). Controls (gear,
    band, ratio, preset, pd) are attributes set between calls of advance;
    a new ratio takes effect from the next divided edge on, as the retimed
    divider loads it. phase counts ring cycles since the last divided edge.
    """

    def __init__(self, parts, band, ratio, vctrl, gear, vseries=None, phase=0.0,
                 time=0.0, ref_start=0.0, period=REF_PERIOD, max_piece=MAX_PIECE,
                 idle_piece=IDLE_PIECE):
        self.parts = parts
        self.band, self.ratio, self.gear = band, ratio, gear
        self.counting = ratio        # ratio of the divided period under way
        self.vctrl = float(vctrl)
        self.vseries = float(vctrl if vseries is None else vseries)
        self.max_piece = _positive(max_piece, "max_piece")
        self.idle_piece = _positive(idle_piece, "idle_piece")
        self.vctrl_peak = self.vctrl
        self.phase = float(phase)
        self.time = float(time)
        self.period = _positive(period, "period")
        self.ref_start = float(ref_start)
        self.ref_offset = 0.0
        self.ref_index = int(np.floor((self.time - self.ref_start) / self.period)) + 1
        self.preset = False
        self.pd = False
        self.frequency_peak = self.frequency()    # read at the end of every piece
        self.peak_time = self.time
        self.up = self.down = False
        self.reset_at = None
        self.pending = []            # divided edges counted, not yet out
        self.ref_edges = []
        self.div_edges = []
        self.history = []            # (ref edge, vctrl) at every reference edge

    # -- events ---------------------------------------------------------------
    def next_ref(self):
        return self.ref_start + self.ref_offset + self.ref_index * self.period

    def frequency(self, vctrl=None):
        if self.pd:
            return 0.0
        return self.parts.oscillator.freq(self.band, self.vctrl if vctrl is None else vctrl)

    def _pump_current(self):
        if self.preset or self.pd:
            return 0.0
        current = self.parts.pump.current(self.gear, self.vctrl, self.up, self.down)
        return current + self.parts.leakage

    def _move(self, dt):
        """Advance filter and ring by dt with no event inside."""
        f_start = self.frequency()
        if self.preset:
            parts = self.parts
            decay = np.exp(-dt / ((parts.filt.r + parts.preset_r) * parts.filt.c1))
            self.vseries = parts.vmid + (self.vseries - parts.vmid) * decay
            share = parts.preset_r / (parts.filt.r + parts.preset_r)
            self.vctrl = parts.vmid + (self.vseries - parts.vmid) * share
        else:
            vctrl, self.vseries = self.parts.filt.step(
                self.vctrl, self.vseries, self._pump_current(), dt)
            self.vctrl = self.parts.pump.rails(vctrl)
        f_end = self.frequency()
        self.time += dt
        self.vctrl_peak = max(self.vctrl_peak, self.vctrl)
        if f_end > self.frequency_peak:
            self.frequency_peak, self.peak_time = f_end, self.time
        return f_start, f_end

    def _edge_within(self, dt):
        """Time into the next piece at which the ring completes the count."""
        f_start = self.frequency()
        if f_start <= 0:
            return None
        saved = (self.vctrl, self.vseries)
        if self.preset:
            f_end = f_start
        else:
            vctrl, _ = self.parts.filt.step(self.vctrl, self.vseries, self._pump_current(), dt)
            f_end = self.frequency(self.parts.pump.rails(vctrl))
        self.vctrl, self.vseries = saved
        need = self.counting - self.phase
        if (f_start + f_end) / 2 * dt < need:
            return None
        slope = (f_end - f_start) / dt
        if abs(slope) * dt < 1e-9 * f_start:
            return need / f_start
        return (-f_start + np.sqrt(max(f_start ** 2 + 2 * slope * need, 0.0))) / slope

    def advance(self, stop):
        """Run to stop; return the divided edges that came out on the way."""
        out = []
        while self.time < stop - 1e-18:
            ref = self.next_ref()
            candidates = [stop, ref]
            if self.pending:
                candidates.append(self.pending[0])
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            limit = self.max_piece if (self.up or self.down or self.preset) else self.idle_piece
            candidates.append(self.time + limit)
            target = min(candidates)
            dt = target - self.time

            count = self._edge_within(dt) if dt > 0 else None
            if count is not None and count < dt:
                f_start, f_end = self._move(count)
                self.phase = 0.0
                self.counting = self.ratio
                self.pending.append(self.time + self.parts.divider_delay)
                continue
            if dt > 0:
                f_start, f_end = self._move(dt)
                self.phase += (f_start + f_end) / 2 * dt

            now = self.time
            if self.reset_at is not None and now >= self.reset_at - 1e-18:
                self.up = self.down = False
                self.reset_at = None
            if self.pending and now >= self.pending[0] - 1e-18:
                edge = self.pending.pop(0)
                out.append(edge)
                self.div_edges.append(edge)
                self._detector("div")
            if now >= ref - 1e-18:
                self.ref_edges.append(ref)
                self.ref_index += 1
                self.history.append((ref, self.vctrl))
                self._detector("ref")
        return out

    def _detector(self, which):
        if self.preset or self.pd:
            return
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.parts.reset_delay


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def phase_errors(ref_edges, div_edges, period=REF_PERIOD):
    """div minus ref for each reference edge, with its nearest divided edge."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise ValueError("no edges to compare")
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1) if div.size > 1 else None
    if index is None:
        nearest = np.full(ref.shape, div[0])
    else:
        before, after = div[index - 1], div[index]
        nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    errors = nearest - ref
    keep = np.abs(errors) < period / 2
    return ref[keep], errors[keep]


def stepped(parts, band, start_ratio, new_ratio, fast_code, narrow_code, request_at=0.0,
            load_after=24e-9, fast_cycles=64, **pieces):
    """Loop locked at start_ratio in band, run through a ratio step's fast gear.

    The new ratio loads load_after the request (acceptance, n_req toggle,
    retiming), and the fast gear holds for fast_cycles reference cycles from
    the request. Returns the Loop, back in the narrow gear, and that time.
    """
    if band not in parts.oscillator.table:
        raise ValueError(f"band {band} has no curve")
    vctrl = parts.oscillator.vctrl_for(band, start_ratio / REF_PERIOD)
    if vctrl is None:
        raise ValueError(f"band {band} does not hold N = {start_ratio}")

    # in lock the divided edge meets the reference
    start = start_ratio / REF_PERIOD
    loop = Loop(parts, band, start_ratio, vctrl, narrow_code,
                phase=start_ratio / 2 + parts.divider_delay * start, time=-REF_PERIOD / 2,
                ref_start=0.0, **pieces)
    loop.advance(request_at)
    loop.gear = fast_code
    loop.advance(request_at + load_after)
    loop.ratio = new_ratio
    narrow_at = request_at + fast_cycles * REF_PERIOD
    loop.advance(narrow_at)
    loop.gear = narrow_code
    return loop, narrow_at


def relock(parts, band, start_ratio, new_ratio, fast_code, narrow_code,
           request_at=0.0, load_after=24e-9, fast_cycles=64, tolerance=1e-3,
           stop=3e-6):
    """Time from the request to the last entry within tolerance of the new
    frequency, no earlier than the return to the narrow gear.

    The loop starts locked at start_ratio in band and steps as stepped()
    does. Returns the relock time and the Loop for its record.
    """
    target = new_ratio / REF_PERIOD
    if parts.oscillator.vctrl_for(band, start_ratio / REF_PERIOD) is None \
            or parts.oscillator.vctrl_for(band, target) is None:
        raise ValueError(f"band {band} does not hold both {start_ratio / REF_PERIOD:g} "
                         f"and {target:g} Hz")
    loop, narrow_at = stepped(parts, band, start_ratio, new_ratio, fast_code, narrow_code,
                              request_at, load_after, fast_cycles)

    times, freqs = [], []
    while loop.time < stop:
        loop.advance(loop.time + REF_PERIOD / 4)
        times.append(loop.time)
        freqs.append(loop.frequency())
    times, freqs = np.array(times), np.array(freqs)
    outside = np.abs(freqs / target - 1) > tolerance
    if outside[-1]:
        raise ValueError(f"no relock within {stop:g} s")
    settled = times[np.nonzero(outside)[0][-1] + 1] if outside.any() else times[0]
    return max(settled, narrow_at) - request_at, loop


def step_peak(parts, band, start_ratio, new_ratio, fast_code, narrow_code,
              request_at=0.0, load_after=24e-9, fast_cycles=64, stop=1.5e-6, **pieces):
    """Highest output frequency from the request to stop, as stepped() runs.

    The frequency is read from vctrl at the end of every piece of the
    integration, not at reference edges, since the pump's pulses through R
    lift vctrl for a few nanoseconds at a time. Returns the peak in Hz, its
    time from the request and the Loop for its record.
    """
    if not stop > request_at + fast_cycles * REF_PERIOD:
        raise ValueError("the run must reach past the return to the narrow gear")
    loop, _ = stepped(parts, band, start_ratio, new_ratio, fast_code, narrow_code,
                      request_at, load_after, fast_cycles, **pieces)
    loop.advance(stop)
    return loop.frequency_peak, loop.peak_time - request_at, loop


def step_response(parts, band, ratio, vctrl, first_div, first_ref, stop, gears):
    """Phase errors of a run from a given start, gear schedule included.

    The count completes first at first_div and the reference rises first at
    first_ref; gears is [(time, code)], in time order. Returns the reference
    edges and the errors (divided minus reference) of the Loop's record.
    """
    if not gears or gears[0][0] > 0:
        raise ValueError("the gear schedule must start at time 0")
    freq = parts.oscillator.freq(band, vctrl)
    count = first_div - parts.divider_delay
    if count <= 0 or first_ref <= 0:
        raise ValueError("the first edges must come after time 0")
    loop = Loop(parts, band, ratio, vctrl, gears[0][1], phase=ratio - count * freq,
                ref_start=first_ref % REF_PERIOD - REF_PERIOD)
    loop.ref_index = int(round((first_ref - loop.ref_start) / REF_PERIOD))
    for at, code in list(gears[1:]) + [(stop, None)]:
        loop.advance(at)
        if code is not None:
            loop.gear = code
    return phase_errors(loop.ref_edges, loop.div_edges)


def agreement_pct(model_times, model_errors, times, errors, step):
    """Largest gap between two error records, cycle by cycle, as a share of step.

    Cycles are paired by reference edge, within a quarter of a period; a
    record with cycles that the other lacks fails.
    """
    model_times = np.asarray(model_times, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    step = _positive(abs(step), "step")
    for array, name in ((model_times, "model times"), (model_errors, "model errors"),
                        (times, "times"), (errors, "errors")):
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} must be a non-empty finite 1-D array")
    if model_times.size != model_errors.size or times.size != errors.size:
        raise ValueError("times and errors differ in length")
    index = np.clip(np.searchsorted(model_times, times), 0, model_times.size - 1)
    earlier = np.clip(index - 1, 0, model_times.size - 1)
    nearer = np.where(np.abs(model_times[earlier] - times) < np.abs(model_times[index] - times),
                      earlier, index)
    if np.any(np.abs(model_times[nearer] - times) > REF_PERIOD / 4):
        raise ValueError("a cycle of the record has no model cycle")
    return float(100 * np.max(np.abs(model_errors[nearer] - errors)) / step)
