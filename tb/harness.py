# ----------------------------------------------------------------------------
# harness.py : analog side of the logic bench
# ----------------------------------------------------------------------------
"""The testbench closes the logic's loops around the phase-domain model.

Times are in seconds unless a name ends in _ps or _ns.
"""

import bisect
import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import Filter, Loop, Oscillator, Parts, Pump  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REF_PERIOD    = 4e-9
HALF          = REF_PERIOD / 2
DIVIDER_DELAY = 100e-12
ACK_DELAY     = 60e-12      # retimer flop to n_ack
WINDOW        = 256
REQUALIFY     = 4 * WINDOW - 4
TIMEOUT       = 8 * WINDOW  # tracking without lock before a loss of lock
GATE_LEAD     = 2           # cycles from clk_en low to a band, preset or gated ratio change
PRESET_LENGTH = 256         # preset of a band change, PRESET_HOLD at reset plus one
RUNT_WIDTH    = 250e-12     # a runt's low and high time around its rising edge
QUIET_CYCLES  = 6           # quiet div_clk cycles that raise the reference alarm
ALARM_EDGES   = QUIET_CYCLES + 3  # div_clk edges from the last reference edge to it
CORNERS = {
    "tt": {"rscale": 1.0, "cscale": 1.0, "vdd": 0.700},
    "ss": {"rscale": 1.2, "cscale": 1.2, "vdd": 0.665},
    "ff": {"rscale": 0.8, "cscale": 0.8, "vdd": 0.735},
}

# register addresses
CONTROL, STATUS, FAST_CODE, FAST_HOLD, SPAN_HALF, KEEP = range(6)
BAND, RATIO, INDEX, COUNT, NARROW, STATE, RESERVE, PRESET_HOLD, GATE = range(6, 15)
SPAN_COUNTS    = 7          # reset values of SPAN_HALF, RESERVE, KEEP and GATE
RESERVE_COUNTS = 3
KEEP_LIMIT     = 24         # 1/256 of the target
GATE_RATIO     = 14
S_SEARCH, S_FAST, S_RUN, S_FAIL = 2, 5, 6, 7


# ----------------------------------------------------------------------------
# Parts of a corner
# ----------------------------------------------------------------------------
class FastOscillator(Oscillator):
    """Band table with scalar look-ups in plain Python.

    The loop asks for one frequency at a time, several times a piece, and
    NumPy's call overhead then sets the bench's pace. The interpolation is
    the same, ln f linear between points and held outside them.
    """

    def __post_init__(self):
        super().__post_init__()
        self._points = [float(value) for value in self.vctrl]
        self._logs = {band: [float(value) for value in logs] for band, logs in self._log.items()}

    def freq(self, band, vctrl):
        points, logs = self._points, self._logs[band]
        if vctrl <= points[0]:
            return math.exp(logs[0])
        if vctrl >= points[-1]:
            return math.exp(logs[-1])
        index = bisect.bisect_right(points, vctrl) - 1
        slope = (logs[index + 1] - logs[index]) / (points[index + 1] - points[index])
        return math.exp(logs[index] + slope * (vctrl - points[index]))


class FastPump(Pump):
    """Pump of equal, constant branch currents, looked up in plain Python."""

    def __post_init__(self):
        super().__post_init__()
        if any(len(set(self.up[code])) != 1 or len(set(self.down[code])) != 1
               for code in self.up):
            raise ValueError("FastPump takes currents that do not vary with vctrl")
        self._up = {code: float(values[0]) for code, values in self.up.items()}
        self._down = {code: float(values[0]) for code, values in self.down.items()}
        self._low, self._high = float(self.vctrl[0]), float(self.vctrl[-1])

    def current(self, code, vctrl, up, down):
        total = (self._up[code] if up else 0.0) - (self._down[code] if down else 0.0)
        if (vctrl >= self._high and total > 0) or (vctrl <= self._low and total < 0):
            return 0.0
        return total

    def rails(self, vctrl):
        return min(max(float(vctrl), self._low), self._high)


def table_path(corner):
    return ROOT / "tests" / "cases" / f"band_table_{corner}.csv"


def oscillator_at(corner):
    plain = Oscillator.from_csv(table_path(corner))
    return FastOscillator(plain.vctrl, plain.table)


def parts_at(corner, scale=1.0):
    """Model parts at a corner, every band's frequency multiplied by scale."""
    settings = CORNERS[corner]
    oscillator = oscillator_at(corner)
    if scale != 1.0:
        oscillator = scaled(oscillator, scale)
    return Parts(oscillator=oscillator, pump=FastPump.nominal(vdd=settings["vdd"]),
                 filt=Filter.at(settings["rscale"], settings["cscale"]),
                 divider_delay=DIVIDER_DELAY)


def scaled(oscillator, scale):
    return FastOscillator(oscillator.vctrl,
                          {band: freqs * scale for band, freqs in oscillator.table.items()})


def ideal_counts(parts, ratio, vmid=0.35):
    """Count of divided edges in 64 reference cycles for every band at vmid."""
    target = ratio / REF_PERIOD
    return {band: 64 * parts.oscillator.freq(band, vmid) / target
            for band in parts.oscillator.table}


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
class Reference:
    """ref_clk rises on multiples of REF_PERIOD, less the rises of a stop,
    plus runt edges. A runt is an extra rise with the line low for
    RUNT_WIDTH before it and high for RUNT_WIDTH after it."""

    def __init__(self):
        self.stops = []             # (first rise missing, first rise back)
        self.runts = []
        self.busy_from = math.inf   # plain periods only before this
        self.busy_until = -math.inf # and from this on

    def stop(self, start, length):
        start = round(start / REF_PERIOD) * REF_PERIOD
        end = start + round(length / REF_PERIOD) * REF_PERIOD
        self.stops.append((start, end))
        self.busy_from = min(self.busy_from, start - REF_PERIOD)
        self.busy_until = max(self.busy_until, end + REF_PERIOD)

    def runt(self, at):
        self.runts.append(at)
        self.runts.sort()
        self.busy_from = min(self.busy_from, at - 2 * REF_PERIOD)
        self.busy_until = max(self.busy_until, at + 2 * REF_PERIOD)

    def plain(self, start):
        """Whether the period from start holds one rise and one fall alone."""
        return start + REF_PERIOD <= self.busy_from or start >= self.busy_until

    def missing(self, rise):
        return any(start - 1e-15 <= rise < end - 1e-15 for start, end in self.stops)

    def next_rise(self, after):
        """First rising edge later than after."""
        rise = (math.floor(after / REF_PERIOD + 1e-6) + 1) * REF_PERIOD
        for start, end in self.stops:
            if start - 1e-15 <= rise < end - 1e-15:
                rise = end
        extra = [runt for runt in self.runts if runt > after + 1e-15]
        return min([rise] + extra[:1])

    def level(self, time, start):
        """Line level at time inside the period that begins at start."""
        for runt in self.runts:
            if runt - RUNT_WIDTH <= time < runt:
                return 0
            if runt <= time < runt + RUNT_WIDTH:
                return 1
        if self.missing(start):
            return 0
        return 1 if time - start < HALF - 1e-15 else 0

    def changes(self, start):
        """(time, level) at every point of the period from start where the
        line may move, in order."""
        points = {start, start + HALF}
        for runt in self.runts:
            for point in (runt - RUNT_WIDTH, runt, runt + RUNT_WIDTH):
                if start - 1e-15 <= point < start + REF_PERIOD - 1e-15:
                    points.add(point)
        return [(point, self.level(point, start)) for point in sorted(points)]


class ReferenceLoop(Loop):
    """Loop whose reference edges come from a Reference once it holds a
    stop or a runt."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.reference = None
        self._cached = (None, None)
        self._piece = self.max_piece

    def next_ref(self):
        reference = self.reference
        if reference is None or reference.busy_from == math.inf:
            return super().next_ref()
        count = len(self.ref_edges)
        if self._cached[0] != count:
            after = self.ref_edges[-1] if self.ref_edges else self.time
            self._cached = (count, reference.next_rise(after))
        # Through a stop nothing resets the detector, and dn holds vctrl at
        # its rail, so the loop is stepped in idle pieces there.
        stopped = self._cached[1] - self.time > 2 * self.period
        self.max_piece = self.idle_piece if stopped else self._piece
        return self._cached[1]


# ----------------------------------------------------------------------------
# Divider handshake
# ----------------------------------------------------------------------------
class Divider:
    """Retimer of naiad_div: n_req through two div_clk flops, p loaded on
    the next divided edge, n_ack returned."""

    def __init__(self, rng):
        self.sync = [rng.randint(0, 1), rng.randint(0, 1)]
        self.ack = rng.randint(0, 1)
        self.ratio = rng.randint(8, 15)
        self.armed = None
        self.loads = 0

    def edge(self, n_req, p):
        """One divided edge; True when p was loaded on it."""
        loaded = False
        if self.armed is not None:
            self.ratio = 8 + p
            self.ack = self.armed
            self.armed = None
            self.loads += 1
            loaded = True
        self.sync = [n_req, self.sync[0]]
        if self.armed is None and self.sync[1] != self.ack:
            self.armed = self.sync[1]
        return loaded


# ----------------------------------------------------------------------------
# Sources of div_clk
# ----------------------------------------------------------------------------
class ModelSource:
    """div_clk from the phase-domain loop."""

    def __init__(self, parts, divider, rng):
        self.divider = divider
        # The loop starts at the present time, since stepping it through the
        # earlier tests of the run, powered down, cost seconds a test.
        self.loop = ReferenceLoop(parts, band=0, ratio=divider.ratio,
                                  vctrl=rng.uniform(0.0, 0.1), gear=4,
                                  phase=rng.uniform(0, divider.ratio),
                                  time=get_sim_time("ps") * 1e-12, ref_start=0.0)
        self.loop.pd = True
        self.releases = []

    def controls(self, band, gear, preset, pd):
        if self.loop.preset and not preset:
            self.releases.append(self.relaxed())
        self.loop.band, self.loop.gear = band, gear
        self.loop.preset, self.loop.pd = bool(preset), bool(pd)

    def relaxed(self):
        """vctrl once C2 and C1 have shared their charge, the pump idle."""
        filt = self.loop.parts.filt
        return ((filt.c1 * self.loop.vseries + filt.c2 * self.loop.vctrl)
                / (filt.c1 + filt.c2))

    @property
    def time(self):
        return self.loop.time

    def advance(self, stop):
        return self.loop.advance(stop)

    def divided_period(self):
        frequency = self.loop.frequency()
        return self.loop.ratio / frequency if frequency > 0 else math.inf

    def width(self):
        period = self.divided_period()
        return 0.45 * period if period < math.inf else 1e-9

    def load(self, ratio):
        self.loop.ratio = ratio


class DirectSource:
    """div_clk driven directly: edge k at first + k period + skew + jitter,
    from a per-band period when rate_of_band is given, or from the ring's
    frequency (ring, or ring_of_band for each band) and the loaded ratio."""

    def __init__(self, period=REF_PERIOD, skew=0.0, jitter=0.0, rng=None,
                 rate_of_band=None, ring=None, ratio=12, ring_of_band=None):
        self.period, self.skew, self.jitter = period, skew, jitter
        self.rng = rng or random.Random(1)
        self.rate_of_band = rate_of_band
        self.ring, self.ratio = ring, ratio
        self.ring_of_band = ring_of_band
        self.band, self.pd = 0, True
        self.phase_start, self.index = None, 0
        self.next_edge = None
        self.time = 0.0
        self.stopped = False
        self.extra = None

    def controls(self, band, gear, preset, pd):
        if pd:
            self.next_edge = None
        elif band != self.band and self.rate_of_band is not None and self.next_edge is not None:
            self._rephase(band)
        self.band, self.pd = band, bool(pd)

    def shift(self, phase):
        """Place the next divided edge phase after a reference edge."""
        self.next_edge = math.ceil(self.time / REF_PERIOD + 1e-9) * REF_PERIOD + phase
        self.phase_start, self.index = self.next_edge - self.skew, 0

    def _rephase(self, band):
        rate = self.rate_of_band(band)
        if rate == 1.0:
            # in phase: the next divided edge lands on a reference edge
            self.next_edge = math.ceil(self.time / REF_PERIOD + 1e-9) * REF_PERIOD

    def add_edge(self):
        """One extra divided edge, half a period from the next one."""
        step = self._step() or self.period
        self.extra = self.next_edge - step / 2
        if self.extra <= self.time:
            self.extra = self.next_edge + step / 2

    def retime(self, period=None, skew=None):
        """Change period or skew from the next edge on, phase-continuous."""
        if period is not None:
            self.phase_start = self.next_edge - self.skew
            self.index = 0
            self.period = period
        if skew is not None:
            self.skew = skew

    def _step(self):
        if self.rate_of_band is not None:
            return REF_PERIOD / self.rate_of_band(self.band)
        if self.ring_of_band is not None:
            return self.ratio / self.ring_of_band(self.band)
        if self.ring is not None:
            return self.ratio / self.ring
        return None

    def advance(self, stop):
        edges = []
        if self.pd or self.stopped:
            self.next_edge = None if self.stopped else self.next_edge
            self.time = stop
            return edges
        if self.next_edge is None:
            start = math.ceil(self.time / REF_PERIOD) * REF_PERIOD + REF_PERIOD
            self.phase_start, self.index = start, 0
            self.next_edge = start + self.skew
        while self.next_edge <= stop:
            edges.append(self.next_edge)
            step = self._step()
            if step is not None:
                self.next_edge += step
            else:
                self.index += 1
                self.next_edge = (self.phase_start + self.index * self.period + self.skew
                                  + self.rng.gauss(0.0, self.jitter))
        if self.extra is not None and self.extra <= stop:
            edges = sorted(edges + [self.extra])
            self.extra = None
        self.time = stop
        return edges

    def divided_period(self):
        step = self._step()
        return step if step is not None else self.period

    def width(self):
        return 0.45 * self.divided_period()

    def load(self, ratio):
        self.ratio = ratio


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
class Bench:
    """Clock, reset, analog side, monitors and check counts of one test."""

    def __init__(self, dut, name, seed=1):
        self.dut = dut
        self.name = name
        self.rng = random.Random(seed)
        self.divider = Divider(self.rng)
        self.source = None
        self.checks = 0
        self.failed = []
        self.cycle = 0
        self.lock_in_band_change = 0
        self.window_end = None
        self.preset_last = 0
        self.preset_rises = 0
        self.preset_start = None
        self.preset_length = None
        self.band_changes = 0
        self.band_before = None
        self.lock_cycles = 0
        self.run_band = None
        self.late_loads = 0
        self.toggles = 0
        self.n_req_last = None
        self.gate_ratio = GATE_RATIO
        self.clk_en_last = 0
        self.clk_en_low_since = 0
        self.clk_en_falls = 0
        self.clk_en_rises = 0
        self.lock_run = 0
        self.lock_gated = 0
        self.p_last = None
        self.band_last = None
        self.gated_steps = 0
        self.watched = 0
        self.reference = Reference()
        self.waiters = []

    # -- checks ---------------------------------------------------------------
    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failed.append(text)
            self.dut._log.error("check failed: %s", text)
        return condition

    def finish(self, **figures):
        self.check(self.late_loads == 0, f"{self.late_loads} ratio loads came after the next edge")
        self.check(self.watched > 0, "clk_en never watched")
        record = {"test": self.name, "checks": self.checks, "failed": len(self.failed),
                  "lock_in_band_change": self.lock_in_band_change,
                  "band_changes": self.band_changes, "messages": self.failed[:20]}
        record.update(figures)
        path = os.environ.get("NAIAD_CHECKS", "checks.jsonl")
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        assert not self.failed, f"{len(self.failed)} of {self.checks} checks failed"

    # -- start ----------------------------------------------------------------
    async def start(self, source, ratio=8, gear=1):
        dut = self.dut
        self.source = source

        # both sources place reference edges on multiples of the period
        now = get_sim_time("ps")
        period_ps = round(REF_PERIOD * 1e12)
        if now % period_ps:
            await Timer(period_ps - now % period_ps, unit="ps")
        dut.rst_n.value = 0
        dut.div_clk.value = 0
        dut.n_ack.value = self.divider.ack
        dut.n_ratio.value = ratio
        dut.gear.value = gear
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        if hasattr(source, "loop"):
            source.loop.reference = self.reference
        dut.ref_clk.value = 1
        cocotb.start_soon(self._clock(get_sim_time("ps") * 1e-12))
        await self.cycles(5)
        dut.rst_n.value = 1

    async def reset(self, cycles=5):
        """Assert reset again; the divider keeps its state."""
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        self.dut.rst_n.value = 1

    # -- reference clock and the analog side at its edges --------------------
    async def _clock(self, start):
        """ref_clk from the bench's Reference, high from start.

        The analog side runs once the logic has settled after each edge of
        ref_clk. Through a stop it is stepped at the half periods instead,
        since no edge starts it.
        """
        dut, reference = self.dut, self.reference
        period_ps, half_ps = round(REF_PERIOD * 1e12), round(HALF * 1e12)
        settled = ReadOnly()
        timers = {}

        def wait(delay_ps):
            if delay_ps not in timers:
                timers[delay_ps] = Timer(delay_ps, unit="ps")
            return timers[delay_ps]

        level = 1
        while True:
            if reference.plain(start):
                if not level:
                    dut.ref_clk.value = level = 1
                    await settled
                    self._edge(1)
                await wait(half_ps)
                dut.ref_clk.value = level = 0
                await settled
                self._edge(0)
                await wait(period_ps - half_ps)
            else:
                done = 0
                stopped = reference.missing(start)
                for time, value in reference.changes(start):
                    offset = round((time - start) * 1e12)
                    if offset > done:
                        await wait(offset - done)
                        done = offset
                    if stopped and offset in (0, half_ps):
                        self._advance(start + offset * 1e-12 + HALF)
                    if value != level:
                        dut.ref_clk.value = level = value
                        await settled
                        self._edge(value)
                await wait(period_ps - done)
            start += REF_PERIOD

    def _edge(self, rising):
        dut = self.dut
        now = get_sim_time("ps") * 1e-12
        if not rising:
            # n_req and p move on rising edges only, one toggle a request
            self._monitor()
            self.source.controls(self.band_last, int(dut.gear_sel.value),
                                 self.preset_last, int(dut.pd.value))
            if self.waiters:
                self._wake(round(now * 1e12))
        self._advance(now + HALF)

    def _wake(self, now_ps):
        """Test every waiter's predicate after a falling edge."""
        for waiter in list(self.waiters):
            if waiter.since == now_ps:
                continue
            if waiter.predicate():
                waiter.taken = waiter.count
            else:
                waiter.count += 1
                if waiter.count < waiter.limit:
                    continue
            self.waiters.remove(waiter)
            waiter.done.set()

    def _advance(self, stop):
        """Run the source to stop and drive the divided edges on the way.

        A ratio loaded on one edge must reach the source before it places
        the next, so a divided period shorter than a reference period is run
        in pieces of half of it, one edge at most each.
        """
        dut = self.dut
        start = max(get_sim_time("ps") * 1e-12, self.source.time)
        n_req = p = None
        while True:
            period = self.source.divided_period()
            end = min(stop, start + period / 2) if period < REF_PERIOD else stop
            edges = self.source.advance(end)
            if edges and n_req is None:
                n_req = int(dut.n_req.value)
                p = int(dut.p.value)
            for index, edge in enumerate(edges):
                self._pulse(edge, self.source.width())
                if self.divider.edge(n_req, p):
                    self.source.load(self.divider.ratio)
                    self._schedule(edge + ACK_DELAY, dut.n_ack, self.divider.ack)
                    # a load must reach the count before its next edge
                    if index + 1 < len(edges):
                        self.late_loads += 1
            if end >= stop:
                return
            start = end

    def _pulse(self, when, width):
        rise = max(1, round((when - get_sim_time("ps") * 1e-12) * 1e12))
        cocotb.start_soon(_div_pulse(self.dut.div_clk, rise, max(1, round(width * 1e12))))

    def _schedule(self, when, handle, value):
        delay = max(1, round((when - get_sim_time("ps") * 1e-12) * 1e12))
        cocotb.start_soon(_drive(delay, handle, value))

    def _monitor(self):
        dut = self.dut
        self.cycle += 1
        preset = int(dut.preset_en.value)
        lock = int(dut.lock.value)
        band = int(dut.band.value)
        n_req = int(dut.n_req.value)
        if self.n_req_last is not None and n_req != self.n_req_last:
            self.toggles += 1
        self.n_req_last = n_req
        self._watch_gate(preset, lock, band, int(dut.p.value), int(dut.clk_en.value),
                         int(dut.rst_n.value))
        if preset and not self.preset_last:
            self.preset_rises += 1
            self.preset_start = self.cycle
            self.window_end = math.inf
            self.band_before = self.run_band
            # a band change starts when clk_en falls ahead of its preset
            self.lock_in_band_change += self.lock_gated
            self.lock_gated = 0
        if not preset and self.preset_last:
            self.window_end = self.cycle + REQUALIFY
            if self.preset_start is not None:
                self.preset_length = self.cycle - self.preset_start
            if self.band_before is not None and band != self.band_before:
                self.band_changes += 1
        if self.window_end is not None:
            if lock:
                self.lock_in_band_change += 1
            if self.cycle >= self.window_end:
                self.window_end = None
        if lock:
            self.lock_cycles += 1
            self.run_band = band
        self.preset_last = preset

    def _watch_gate(self, preset, lock, band, p, clk_en, rst_n):
        """clk_en against lock, presets, band changes and gated steps.

        The values are those after a falling edge, where the analog controls
        change; p changed on the rising edge half a cycle before.
        """
        self.watched += 1
        self.lock_run = self.lock_run + 1 if lock else 0
        if not rst_n:
            clk_en = 0
        elif self.p_last is not None:
            low = self.cycle - self.clk_en_low_since
            if clk_en and not self.clk_en_last and not lock:
                self.check(False, f"cycle {self.cycle}: clk_en rose with lock low")
            if clk_en and preset:
                self.check(False, f"cycle {self.cycle}: clk_en high with preset_en high")
            if preset and not self.preset_last and (clk_en or low < GATE_LEAD):
                self.check(False, f"cycle {self.cycle}: preset_en rose {low} cycles after clk_en fell")
            if band != self.band_last and (clk_en or low < GATE_LEAD):
                self.check(False, f"cycle {self.cycle}: band moved {low} cycles after clk_en fell")
            old, new = 8 + self.p_last, 8 + p
            if new > old and new >= self.gate_ratio:
                self.gated_steps += 1
                if clk_en or low - 0.5 < GATE_LEAD:
                    self.check(False, f"cycle {self.cycle}: step up to {new} went out "
                               f"{low - 0.5} cycles after clk_en fell")
            if self.lock_run >= 2 and not clk_en:
                self.check(False, f"cycle {self.cycle}: clk_en low with lock high")
        if clk_en and not self.clk_en_last:
            self.clk_en_rises += 1
        if self.clk_en_last and not clk_en:
            self.clk_en_falls += 1
            self.lock_gated = 0
        if not clk_en and self.lock_run >= 2:
            self.lock_gated += 1
        if clk_en or self.clk_en_last:
            self.clk_en_low_since = self.cycle
        self.clk_en_last = clk_en
        self.p_last, self.band_last = p, band

    # -- time -----------------------------------------------------------------
    async def cycles(self, count):
        """Return on the count-th falling edge of ref_clk."""
        if count > 1:
            await self.until(lambda: False, count - 1)
        if count > 0:
            await FallingEdge(self.dut.ref_clk)

    async def until(self, predicate, limit):
        """Wait on falling edges until predicate() holds; cycles taken or None.

        The clock's task tests the predicate once the logic has settled after
        each falling edge, so a long wait costs no task switch a cycle.
        """
        waiter = Waiter(predicate, limit, round(get_sim_time("ps")))
        if limit > 0:
            self.waiters.append(waiter)
            await waiter.done.wait()
        await Timer(1, unit="ps")
        return waiter.taken

    def value(self, name):
        return int(getattr(self.dut, name).value)

    # -- registers ------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        data = int(dut.reg_rdata.value)
        await Timer(1, unit="ps")
        return data

    async def table(self):
        counts = []
        for band in range(16):
            await self.write(INDEX, band)
            counts.append(await self.read(COUNT))
        return counts

    async def set_ratio(self, ratio):
        await FallingEdge(self.dut.ref_clk)
        self.dut.n_ratio.value = ratio


class Waiter:
    """A predicate tested on falling edges of ref_clk, up to limit of them."""

    def __init__(self, predicate, limit, since):
        self.predicate, self.limit, self.since = predicate, limit, since
        self.count, self.taken = 0, None
        self.done = Event()


async def _div_pulse(handle, rise_ps, width_ps):
    await Timer(rise_ps, unit="ps")
    handle.value = 1
    await Timer(width_ps, unit="ps")
    handle.value = 0


async def _drive(delay_ps, handle, value):
    await Timer(delay_ps, unit="ps")
    handle.value = value


