# ----------------------------------------------------------------------------
# test_naiad_sequence.py : band-change sequences and random event runs
# ----------------------------------------------------------------------------
import random
from dataclasses import dataclass

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly

from harness import (CONTROL, FAST_CODE, GATE_LEAD, GATE_RATIO, PRESET_LENGTH, RATIO,
                     REF_PERIOD, REQUALIFY, SPAN_COUNTS, WINDOW, Bench, DirectSource,
                     ModelSource, ideal_counts, oscillator_at, parts_at)

BIAS_CYCLES  = 64           # reset release to the first preset
START_LIMIT  = 1600         # reset release to preset release, cycles
LOCK_LIMIT   = 8 * WINDOW   # preset release to lock, cycles
SEARCH       = 16 * 80      # band search, cycles
SETTLE_DELAY = 60           # preset rise to the second request, inside the settle
ACK_LIMIT    = 32           # cycles from a toggle of n_req to n_ack
VMID         = 0.35

# ----------------------------------------------------------------------------
# Invariants
# ----------------------------------------------------------------------------
# Every one is evaluated on each falling reference edge, where the analog
# controls change, and counted as a check whenever its condition applies.
INVARIANTS = {
    "pd_in_reset":         "pd is high exactly while the synchronised reset is held",
    "bias_wait":           "preset_en stays low for 64 cycles after reset release",
    "preset_length":       "a preset not cut by reset lasts PRESET_HOLD + 1 cycles or more",
    "preset_release_hold": "a release shorter than the fast hold ends only on a request, "
                           "re-selection or loss of lock that reached the sequencer after it",
    "preset_fast_gear":    "gear_sel is the fast code while preset_en is high and at its release",
    "fast_hold":           "the narrow gear returns no sooner than the fast hold after a "
                           "release or a ratio change, and p changes in the fast gear",
    "gear_limits":         "gear_sel is 1 to 4 and is the fast code or the clamped narrow code",
    "ratio_limits":        "wanted stays 8 to 15, p takes only a request accepted since its "
                           "last change, and a held request under 8 sets bad_ratio",
    "handshake_toggle":    "n_req toggles only once the last toggle is acknowledged, after "
                           "a new p or in the start-up request",
    "handshake_steady":    "p is steady while a toggle of n_req is unacknowledged",
    "handshake_follow":    "after the bias wait, every new p is followed by a toggle of "
                           "n_req one cycle later",
    "handshake_ack":       "n_ack follows n_req within 32 cycles, with the divider at 8 + p",
    "lock_clear":          "lock is low with preset_en or cal_fail high, on a new p and on "
                           "a band move",
    "lock_windows":        "lock rises no sooner than four windows after a release, a new p, "
                           "a band move or reset",
    "clk_en_rise":         "clk_en rises only with lock high",
    "clk_en_follow":       "clk_en is high by the second cycle of lock",
    "clk_en_gate":         "clk_en is low while preset_en is high, and has been low two "
                           "cycles when preset_en rises, the band moves or a gated step goes out",
    "clk_en_step":         "clk_en is high with lock low only through an ungated step inside "
                           "the band, or on the cycle of a loss of lock",
    "clk_en_lol":          "clk_en is low on the cycle after a loss of lock",
    "band_under_preset":   "the band moves only with preset_en high",
    "cal_fail_quiet":      "lock and clk_en are low and preset_en high while cal_fail is high",
    "lol_sticky":          "lol is set on the cycle after a loss of lock and stays set",
    "outputs_known":       "no output is unknown once reset is applied",
    "request_served":      "after the last event the last request goes out and locks",
}

OUTPUTS = ("reg_rdata", "p", "n_req", "band", "gear_sel", "preset_en", "pd", "lock", "lol",
           "cal_fail", "bad_ratio", "clk_en")


def narrow_of(gear):
    return 1 if gear == 0 else min(gear, 4)


class Invariants:
    """Watcher of one bench: counts and violations of every invariant."""

    def __init__(self, bench, handles=None):
        self.bench = bench
        if handles is None:
            dut = bench.dut
            handles = {name: getattr(dut, name) for name in OUTPUTS + (
                "rst_n", "n_ack", "n_ratio", "gear", "rst_n_sync", "wanted", "fast_code",
                "narrow_code", "fast_hold", "preset_hold", "lol_event")}
            handles["reselect"] = dut.sequencer.reselect
        self.raw = {name: handle._handle for name, handle in handles.items()}
        self.checks = {name: 0 for name in INVARIANTS}
        self.violations = []
        self.events = []            # (cycle applied, text)
        self.cycle = 0
        self.last = None
        self._reset_state()

    def _reset_state(self):
        self.since_reset = 0
        self.preset_rise = None
        self.preset_fall = None
        self.release_cause = False
        self.fast_start = 0
        self.disturbed = 0
        self.accepted = set()
        self.outstanding = 0
        self.bias_done = False
        self.first_low = None
        self.last_high = None
        self.step_open = False
        self.lock_run = 0
        self.bad_held = 0
        self.last = None

    # -- records ----------------------------------------------------------------
    def event(self, text):
        self.events.append((self.cycle, text))

    def event_at(self, cycle):
        index = None
        for number, (applied, _) in enumerate(self.events):
            if applied > cycle:
                break
            index = number
        return index

    def expect(self, name, condition, text):
        self.checks[name] += 1
        if not condition:
            index = self.event_at(self.cycle)
            label = "before the first event" if index is None else \
                f"event {index} ({self.events[index][1]})"
            self.violations.append({"invariant": name, "cycle": self.cycle, "event": index,
                                    "text": f"cycle {self.cycle}, {label}: {text}"})

    # -- sampling -----------------------------------------------------------------
    async def run(self):
        while True:
            await FallingEdge(self.bench.dut.ref_clk)
            await ReadOnly()
            self.sample()

    def read(self):
        # A read through .value builds a LogicArray for every signal, which
        # set the pace of the run, so the simulator's bit string is taken.
        values = {}
        for name, handle in self.raw.items():
            bits = handle.get_signal_val_binstr()
            values[name] = int(bits, 2) if bits.strip("01") == "" else None
        return values

    def sample(self):
        self.cycle += 1
        now = self.read()
        if now["rst_n"] == 1:
            unknown = [name for name in OUTPUTS if now[name] is None]
            self.expect("outputs_known", not unknown, f"{', '.join(unknown)} unknown")
        now["p_new"] = False
        if None in now.values():
            self.last = None
            return
        if not now["rst_n_sync"]:
            self.expect("pd_in_reset", now["pd"] == 1, "pd low in reset")
            self._reset_state()
            return
        self.expect("pd_in_reset", now["pd"] == 0, "pd high out of reset")
        last = self.last
        self.last = now
        self.since_reset += 1
        if last is None:
            self.accepted = {8, now["wanted"]}
            self.outstanding = 1 if now["n_req"] != now["n_ack"] else 0
            return

        self._ratio(now, last)
        self._handshake(now, last)
        self._preset(now, last)
        self._gear(now, last)
        self._lock(now, last)
        self._clk_en(now, last)

    # -- ratio -------------------------------------------------------------------
    def _ratio(self, now, last):
        self.expect("ratio_limits", 8 <= now["wanted"] <= 15, f"wanted at {now['wanted']}")
        self.accepted.add(now["wanted"])
        if now["p"] != last["p"]:
            self.expect("ratio_limits", 8 + now["p"] in self.accepted,
                        f"p gives {8 + now['p']}, accepted {sorted(self.accepted)}")
            self.accepted = {now["wanted"]}
        self.bad_held = self.bad_held + 1 if now["n_ratio"] < 8 else 0
        # a request passes two flops and the flag one more
        if self.bad_held >= 5:
            self.expect("ratio_limits", now["bad_ratio"] == 1,
                        f"N = {now['n_ratio']} held {self.bad_held} cycles, bad_ratio low")

    def _handshake(self, now, last):
        new_p = now["p"] != last["p"]
        toggled = now["n_req"] != last["n_req"]
        if toggled:
            self.expect("handshake_toggle", last["n_req"] == last["n_ack"],
                        "n_req toggled before the last toggle was acknowledged")
            self.expect("handshake_toggle", last["p_new"] or now["preset_en"] == 1,
                        "n_req toggled with no new p and outside the start-up request")
        if new_p:
            self.expect("handshake_steady", last["n_req"] == last["n_ack"],
                        f"p moved to {8 + now['p']} with a toggle unacknowledged")
        if self.bias_done and last["p_new"]:
            self.expect("handshake_follow", toggled, "no toggle one cycle after a new p")
        now["p_new"] = new_p

        if now["n_req"] != now["n_ack"]:
            self.outstanding += 1
            self.expect("handshake_ack", self.outstanding <= ACK_LIMIT,
                        f"n_ack unanswered for {self.outstanding} cycles")
        else:
            if self.outstanding:
                divider = self.bench.divider.ratio
                self.expect("handshake_ack", divider == 8 + now["p"],
                            f"divider loaded {divider} with p at {8 + now['p']}")
            self.outstanding = 0

    # -- preset ------------------------------------------------------------------
    def _preset(self, now, last):
        rose = now["preset_en"] and not last["preset_en"]
        fell = last["preset_en"] and not now["preset_en"]
        if rose:
            self.bias_done = True
            self.expect("bias_wait", self.since_reset > BIAS_CYCLES,
                        f"preset_en rose {self.since_reset} cycles after reset")
            if self.preset_fall is not None:
                low = self.cycle - self.preset_fall
                self.expect("preset_release_hold", low >= now["fast_hold"] or self.release_cause,
                            f"preset_en low {low} cycles, under the fast hold of "
                            f"{now['fast_hold']}, with no new request or re-selection")
            self.preset_rise, self.preset_fall = self.cycle, None
        if fell:
            if self.preset_rise is not None:
                high = self.cycle - self.preset_rise
                self.expect("preset_length", high >= now["preset_hold"] + 1,
                            f"preset held {high} cycles, PRESET_HOLD {now['preset_hold']}")
            self.preset_fall, self.preset_rise = self.cycle, None
            self.release_cause = False
        if not now["preset_en"] and self.preset_fall is not None:
            if (now["wanted"] != last["wanted"] or now["lol_event"]
                    or (now["reselect"] and not last["reselect"])):
                self.release_cause = True

        if now["band"] != last["band"]:
            self.expect("band_under_preset", now["preset_en"] == 1,
                        f"band moved {last['band']} to {now['band']} with preset_en low")

    def _gear(self, now, last):
        gear = now["gear_sel"]
        self.expect("gear_limits", 1 <= gear <= 4 and 1 <= now["fast_code"] <= 4,
                    f"gear_sel {gear}, fast code {now['fast_code']}")
        self.expect("gear_limits", now["narrow_code"] == narrow_of(now["gear"]),
                    f"narrow code {now['narrow_code']} from gear {now['gear']}")
        # the gear pin is driven at the falling edge, after gear_sel was taken
        self.expect("gear_limits", gear in (now["fast_code"], now["narrow_code"],
                                            last["narrow_code"]),
                    f"gear_sel {gear}, fast {now['fast_code']}, narrow {now['narrow_code']}")
        if now["preset_en"] or (last["preset_en"] and not now["preset_en"]):
            self.expect("preset_fast_gear", gear == now["fast_code"],
                        f"gear_sel {gear} with the preset, fast code {now['fast_code']}")
        if (last["preset_en"] and not now["preset_en"]) or now["p_new"]:
            self.fast_start = self.cycle
            self.expect("fast_hold", gear == now["fast_code"],
                        f"gear_sel {gear} at a new ratio or release, fast code "
                        f"{now['fast_code']}")
        if gear == now["narrow_code"] != now["fast_code"] and gear != last["gear_sel"]:
            held = self.cycle - self.fast_start
            self.expect("fast_hold", held >= now["fast_hold"],
                        f"narrow gear {held} cycles after a release or new ratio, "
                        f"fast hold {now['fast_hold']}")

    # -- lock and output enable ----------------------------------------------------
    def _lock(self, now, last):
        moved = now["band"] != last["band"]
        if ((last["preset_en"] and not now["preset_en"]) or now["p_new"] or moved
                or self.since_reset == 1):
            self.disturbed = self.cycle
        if now["preset_en"] or now["p_new"] or moved or now["cal_fail"]:
            self.expect("lock_clear", now["lock"] == 0,
                        "lock high with preset_en or cal_fail, a new p or a band move")
        if now["lock"] and not last["lock"]:
            quiet = self.cycle - self.disturbed
            self.expect("lock_windows", quiet >= REQUALIFY,
                        f"lock rose {quiet} cycles after a release, new p, band move or reset")
        if now["cal_fail"]:
            self.expect("cal_fail_quiet", not now["lock"] and not now["clk_en"]
                        and now["preset_en"], "lock or clk_en high or preset_en low with cal_fail")
        if last["lol_event"] or last["lol"]:
            self.expect("lol_sticky", now["lol"] == 1, "lol low after a loss of lock")

    def _clk_en(self, now, last):
        clk_en = now["clk_en"]
        if clk_en and not last["clk_en"]:
            self.expect("clk_en_rise", last["lock"] == 1, "clk_en rose with lock low")
        if not clk_en and last["clk_en"]:
            self.first_low = self.cycle
        if clk_en:
            self.last_high = self.cycle
        self.lock_run = self.lock_run + 1 if now["lock"] else 0
        if self.lock_run >= 2:
            self.expect("clk_en_follow", clk_en == 1, "clk_en low in the second cycle of lock")

        low = None if clk_en or self.first_low is None else self.cycle - self.first_low
        gated = now["p_new"] and now["p"] > last["p"] and 8 + now["p"] >= GATE_RATIO
        rose = now["preset_en"] and not last["preset_en"]
        moved = now["band"] != last["band"]
        if now["preset_en"]:
            self.expect("clk_en_gate", not clk_en, "clk_en high with preset_en")
        if (rose or moved) and self.last_high is not None:
            self.expect("clk_en_gate", low is not None and low >= GATE_LEAD,
                        f"preset_en rose or band moved {low} cycles after clk_en fell")
        if gated and self.last_high is not None:
            self.expect("clk_en_gate", low is not None and low - 0.5 >= GATE_LEAD,
                        f"step up to {8 + now['p']} went out {low} cycles after clk_en fell")

        if clk_en and now["p_new"] and (last["lock"] or self.step_open) and not gated:
            self.step_open = True
        if not clk_en:
            self.step_open = False
        if clk_en and not now["lock"]:
            self.expect("clk_en_step", self.step_open or now["lol_event"],
                        "clk_en high with lock low outside a step inside the band")
        if last["lol_event"]:
            self.expect("clk_en_lol", not clk_en, "clk_en high after a loss of lock")

    # -- summary -----------------------------------------------------------------
    def total(self):
        return sum(self.checks.values())


def watch(bench):
    """Start the invariants on a started bench, the bias wait counted."""
    invariants = Invariants(bench)
    cocotb.start_soon(invariants.run())
    return invariants


def report(bench, invariants, listed=()):
    """Violations into the bench's failures, those listed for it as misses."""
    misses = []
    bench.checks += invariants.total()
    for violation in invariants.violations:
        if violation["invariant"] in listed:
            misses.append(violation)
        else:
            bench.check(False, f"{violation['invariant']}: {violation['text']}")
    counts = {name: [checks, sum(1 for item in invariants.violations
                                 if item["invariant"] == name)]
              for name, checks in invariants.checks.items()}
    return misses, counts


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------
async def lock_at(bench, ratio):
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, f"no lock at N = {ratio}")
    enabled = await bench.until(lambda: bench.value("clk_en") == 1, 3)
    bench.check(enabled is not None, f"N = {ratio}: clk_en low after lock")
    return taken is not None


def best_band(parts, ratio, table_ratio, band, tag, bench):
    """The band chosen must lie within half a span of the target."""
    counts = ideal_counts(parts, ratio)
    slack = max(1.0, table_ratio / ratio)
    bench.check(abs(counts[band] - 64) <= SPAN_COUNTS + slack,
                f"{tag}: band {band} reads {counts[band]:.1f} of 64, outside half a span")


class TimedSource(ModelSource):
    """Model loop that also keeps the peaks of vctrl and the ring at every
    release of the preset, from the last restart of the peaks."""

    def __init__(self, parts, divider, rng):
        super().__init__(parts, divider, rng)
        self.peaks = []

    def restart_peaks(self):
        self.loop.vctrl_peak = self.loop.vctrl
        self.loop.frequency_peak = self.loop.frequency()

    def controls(self, band, gear, preset, pd):
        if self.loop.preset and not preset:
            self.peaks.append((self.loop.vctrl_peak, self.loop.frequency_peak))
        super().controls(band, gear, preset, pd)


async def band_change_under(bench, source, second, tag):
    """Locked at 12, request 15, then apply second inside the preset settle.

    Returns the model's highest vctrl (V) and ring frequency (GHz) from the
    first request to the last release of the preset.
    """
    rises, releases = bench.preset_rises, len(source.releases)
    clk_en_rises = bench.clk_en_rises
    source.restart_peaks()
    await bench.set_ratio(15)
    began = await bench.until(lambda: bench.value("preset_en") == 1, 16)
    bench.check(began is not None, f"{tag}: no preset for the step to 15")
    await bench.cycles(SETTLE_DELAY)
    bench.check(bench.value("preset_en") == 1, f"{tag}: preset released before the second event")
    await second()

    taken = await bench.until(lambda: bench.value("lock") == 1, 2 * SEARCH + LOCK_LIMIT)
    bench.check(taken is not None, f"{tag}: no lock after the band change")
    bench.check(bench.clk_en_rises == clk_en_rises, f"{tag}: clk_en rose before the lock")
    bench.check(bench.preset_rises == rises + 1,
                f"{tag}: preset rose {bench.preset_rises - rises} times, not once")
    released = len(source.releases) - releases
    bench.check(released == 1, f"{tag}: {released} preset releases in the model, not one")
    peak = None
    if released:
        vctrl, freq = source.peaks[-1]
        peak = [round(vctrl, 3), round(freq / 1e9, 3)]
    if taken is not None:
        enabled = await bench.until(lambda: bench.value("clk_en") == 1, 3)
        bench.check(enabled is not None, f"{tag}: clk_en low after lock")
    return peak


# ----------------------------------------------------------------------------
# A second request while the preset settles
# ----------------------------------------------------------------------------
@cocotb.test()
async def second_request_in_settle(dut):
    """Locked at 12, request 15, then 12 again before the preset is released."""
    bench = Bench(dut, "second_request_in_settle", seed=151)
    parts = parts_at("tt")
    source = TimedSource(parts, bench.divider, bench.rng)
    await bench.start(source, ratio=12)
    invariants = watch(bench)
    await lock_at(bench, 12)
    home = bench.value("band")

    async def back():
        await bench.set_ratio(12)

    peak = await band_change_under(bench, source, back, "15 then 12")
    bench.check(bench.preset_length is not None and bench.preset_length >= PRESET_LENGTH,
                f"preset held {bench.preset_length} cycles, under {PRESET_LENGTH}")
    bench.check(bench.value("band") == home,
                f"band {bench.value('band')} chosen again for 12, not {home}")
    ratio = await bench.read(RATIO)
    bench.check(ratio & 15 == 12 and bench.divider.ratio == 12,
                f"RATIO reads {ratio & 15}, divider {bench.divider.ratio}, not 12")
    _, counts = report(bench, invariants)
    bench.finish(invariants=counts, peak_before_release=peak)


# ----------------------------------------------------------------------------
# Re-selection written during a band change
# ----------------------------------------------------------------------------
@cocotb.test()
async def reselect_in_band_change(dut):
    """Locked at 12, request 15, then write a re-selection in the preset settle."""
    bench = Bench(dut, "reselect_in_band_change", seed=161)
    parts = parts_at("tt")
    source = TimedSource(parts, bench.divider, bench.rng)
    await bench.start(source, ratio=12)
    invariants = watch(bench)
    await lock_at(bench, 12)

    async def reselect():
        await bench.write(CONTROL, 0x03)

    peak = await band_change_under(bench, source, reselect, "re-selection")
    bench.check(bench.preset_length is not None and bench.preset_length >= SEARCH,
                f"preset held {bench.preset_length} cycles, shorter than a band search")
    ratio = await bench.read(RATIO)
    bench.check(ratio == 0xFF, f"RATIO reads {ratio:#x}, not a table at 15 and N = 15")
    best_band(parts, 15, 15, bench.value("band"), "re-selection", bench)
    _, counts = report(bench, invariants)
    bench.finish(invariants=counts, peak_before_release=peak)


# ----------------------------------------------------------------------------
# Random events
# ----------------------------------------------------------------------------
class SettledSource(DirectSource):
    """div_clk of a loop that settles at once.

    With the preset held the ring runs at vmid. Released, it sits on the
    target wherever the band reaches it between 0 V and vdd, and at the
    nearer end of the band otherwise. Every band runs at scale times the
    band table.
    """

    def __init__(self, oscillator, ratio):
        super().__init__(ratio=ratio)
        self.oscillator = oscillator
        self.preset = False
        self.scale = 1.0
        self.ends = (oscillator.vctrl[0], oscillator.vctrl[-1])

    def freq(self, band, vctrl):
        return self.scale * self.oscillator.freq(band, vctrl)

    def controls(self, band, gear, preset, pd):
        self.preset = bool(preset)
        super().controls(band, gear, preset, pd)

    def _step(self):
        freq = self.freq
        if self.preset:
            return self.ratio / freq(self.band, VMID)
        target = self.ratio / REF_PERIOD
        low, high = freq(self.band, self.ends[0]), freq(self.band, self.ends[1])
        if low <= target <= high:
            return REF_PERIOD
        return self.ratio / min(max(target, low), high)


SEEDS  = (201, 202, 203, 204, 205)
EVENTS = 60
KINDS  = (("ratio", 55), ("recal", 7), ("gear", 10), ("fast", 10), ("select", 5),
          ("reset", 4), ("ring", 2))
# Invariants that still fail at a seed with the present design, as
# {seed: names}. They print as misses and not as failures.
LISTED_MISSES = {}
SERVE_LIMIT = SEARCH + 17 + PRESET_LENGTH + 2 * LOCK_LIMIT
SETTLE_WAIT = SEARCH + PRESET_LENGTH + 4 * WINDOW + 200


@dataclass
class Event:
    kind: str
    value: int
    gap: int
    settle: bool            # wait for lock and clk_en, up to SETTLE_WAIT, before the gap

    def text(self):
        return f"{self.kind} {self.value}"


def plan(seed, count=EVENTS):
    """Events of one seed.

    Short gaps land inside gate waits and band choices, middle ones inside
    the preset's settle, and some events wait for lock first, so that the
    next lands on a running loop. Half the requests are steps of one, which
    the band often keeps. A ring event sets the ring's speed in percent of
    the band table until the next event, as a drift (90) or a slow part
    that no band can lock from N = 10 up (45), and waits for lock, so that
    loss of lock and failed calibration are reached. Every kind appears at
    least once.
    """
    rng = random.Random(seed)
    names, weights = zip(*KINDS)
    kinds = list(names) + rng.choices(names, weights, k=count - len(names))
    rng.shuffle(kinds)
    events, valid = [], 12
    for kind in kinds:
        if kind == "ratio":
            draw = rng.random()
            if draw < 0.08:
                value = rng.randint(0, 7)
            elif draw < 0.55:
                value = min(max(valid + rng.choice((-1, 1)), 8), 15)
            else:
                value = rng.randint(8, 15)
            valid = value if value >= 8 else valid
        elif kind == "recal":
            value = 0x03
        elif kind == "gear" or kind == "fast":
            value = rng.randint(0, 7)
        elif kind == "select":
            value = rng.choice((0, 1, 1))
        elif kind == "ring":
            value = rng.choice((90, 45))
        else:
            value = rng.randint(1, 6)
        draw = rng.random()
        settle = draw >= 0.9 or kind == "ring"
        gap = rng.randint(1, 30) if draw < 0.45 else rng.randint(30, 300) if draw < 0.9 \
            else rng.randint(0, 200)
        events.append(Event(kind, value, gap, settle))
    return events


async def apply(bench, event):
    dut = bench.dut
    await FallingEdge(dut.ref_clk)
    bench.source.scale = event.value / 100 if event.kind == "ring" else 1.0
    if event.kind == "ring":
        return
    if event.kind == "ratio":
        await bench.set_ratio(event.value)
    elif event.kind == "recal" or event.kind == "select":
        await bench.write(CONTROL, event.value)
    elif event.kind == "gear":
        await FallingEdge(dut.ref_clk)
        dut.gear.value = event.value
    elif event.kind == "fast":
        await bench.write(FAST_CODE, event.value)
    else:
        await bench.reset(event.value)


@cocotb.test()
@cocotb.parametrize(seed=SEEDS)
async def random_sequence(dut, seed):
    bench = Bench(dut, f"random_sequence_seed_{seed}", seed=seed)
    source = SettledSource(oscillator_at("tt"), bench.divider.ratio)
    await bench.start(source, ratio=12)
    invariants = watch(bench)
    await bench.cycles(3)
    events = plan(seed)
    valid = 12
    for event in events:
        invariants.event(event.text())
        await apply(bench, event)
        if event.kind == "ratio" and event.value >= 8:
            valid = event.value
        if event.settle:
            await bench.until(lambda: bench.value("lock") == 1 and bench.value("clk_en") == 1,
                              SETTLE_WAIT)
        await bench.cycles(event.gap)

    # The last request must go out and lock, re-selection on. A table
    # counted with the ring slowed is counted again.
    invariants.event("settle")
    source.scale = 1.0
    await bench.set_ratio(valid)
    await bench.write(CONTROL, 0x03 if any(event.kind == "ring" for event in events) else 0x01)
    taken = await bench.until(lambda: bench.value("lock") == 1 and bench.value("clk_en") == 1
                              and bench.value("p") == valid - 8, SERVE_LIMIT)
    invariants.expect("request_served", taken is not None,
                      f"N = {valid} not locked with clk_en high {SERVE_LIMIT} cycles after "
                      "the last event")
    ratio = await bench.read(RATIO)
    invariants.expect("request_served", ratio & 15 == valid and bench.divider.ratio == valid,
                      f"RATIO reads {ratio & 15}, divider {bench.divider.ratio}, not {valid}")

    misses, counts = report(bench, invariants, LISTED_MISSES.get(seed, ()))
    bench.finish(seed=seed, events=len(events), sequence_checks=invariants.total(),
                 invariants=counts,
                 misses=[{"seed": seed, "event": item["event"], "invariant": item["invariant"],
                          "text": item["text"]} for item in misses],
                 cycles=invariants.cycle)
