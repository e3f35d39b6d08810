# ----------------------------------------------------------------------------
# test_naiad_logic.py : self-checking cases of the PLL logic
# ----------------------------------------------------------------------------
import bisect
import dataclasses
import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from harness import (ALARM_EDGES, CONTROL, FAST_CODE, FAST_HOLD, GATE, GATE_RATIO, KEEP,
                     KEEP_LIMIT, NARROW, PRESET_HOLD, PRESET_LENGTH, RATIO, REF_PERIOD, RESERVE,
                     RESERVE_COUNTS, SPAN_COUNTS, STATUS, TIMEOUT, WINDOW, Bench, DirectSource,
                     ModelSource, ideal_counts, oscillator_at, parts_at, scaled)

from model import bands

START_LIMIT   = 1600        # reset release to preset release, cycles
LOCK_LIMIT    = 8 * WINDOW  # preset release to lock, cycles
VMID_ERROR    = 5e-3        # V, filter at the release of a band change
DRIFT_RELOCKS = 3           # tries at a held lock after the drift
VMID          = 0.35        # V, where the band table is counted
PUMP_RANGE    = (0.15, 0.55)
STOP_LENGTH   = 20e-6       # s, reference stopped
APART         = 100         # windows between two one-count slips


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------
async def released(bench, limit=START_LIMIT):
    """Wait for the preset to be asserted and released; cycles or None."""
    first = await bench.until(lambda: bench.value("preset_en") == 1, limit)
    if first is None:
        return None
    second = await bench.until(lambda: bench.value("preset_en") == 0, limit)
    return None if second is None else first + second


async def locked(bench, limit=LOCK_LIMIT):
    return await bench.until(lambda: bench.value("lock") == 1, limit)


async def enabled(bench, tag):
    """clk_en follows a new lock within two cycles."""
    taken = await bench.until(lambda: bench.value("clk_en") == 1, 3)
    bench.check(taken is not None, f"{tag}: clk_en low after lock")


def weight(count, slack=0.0):
    """Distance from the target, a band centred below it or above it by more
    than the reserve charged the reserve. A count within slack of either
    edge is not charged."""
    charged = count + slack < 64 or count - slack > 64 + RESERVE_COUNTS
    return abs(count - 64) + (RESERVE_COUNTS if charged else 0)


def check_band(bench, parts, ratio, band, tag, table_ratio=None):
    """The band chosen must be the best by the reserve rule, within the
    quantisation of the table it was chosen from.

    A count within the quantisation of an edge of the charge may have been
    read on either side of it, so such a band is not charged here.
    """
    counts = ideal_counts(parts, ratio)
    slack = max(1.0, (table_ratio or ratio) / ratio)
    eligible = [count for count in counts.values() if abs(count - 64) <= SPAN_COUNTS + slack]
    best = min(weight(count) for count in eligible)
    chosen = weight(counts[band], slack)
    bench.check(chosen <= best + slack + 0.5,
                f"{tag}: band {band} reads {counts[band]:.1f} of 64, best weight {best:.1f}")
    bench.check(abs(counts[band] - 64) <= SPAN_COUNTS + slack,
                f"{tag}: band {band} reads {counts[band]:.1f} of 64, outside half a span")


def check_locked_loop(bench, ratio, tag):
    loop = bench.source.loop
    frequency = loop.frequency()
    target = ratio / REF_PERIOD
    bench.check(bench.divider.ratio == ratio,
                f"{tag}: divider holds {bench.divider.ratio}, not {ratio}")
    bench.check(loop.ratio == ratio, f"{tag}: loop divides by {loop.ratio}, not {ratio}")
    bench.check(abs(frequency / target - 1) < 2e-3,
                f"{tag}: output at {frequency / 1e9:.4f} GHz, target {target / 1e9:.4f} GHz")
    bench.check(0.0 < loop.vctrl < 0.7, f"{tag}: vctrl at {loop.vctrl:.3f} V")


async def lock_drop(bench, windows):
    """Cycles until lock falls or lol is set within whole windows, or None."""
    return await bench.until(lambda: bench.value("lock") == 0 or bench.value("lol") == 1,
                             windows * WINDOW)


async def hold_lock(bench, windows, tag):
    """Lock stays high and lol low for whole windows."""
    dropped = await lock_drop(bench, windows)
    bench.check(dropped is None, f"{tag}: lock dropped or lol set {dropped} cycles after lock")


# ----------------------------------------------------------------------------
# Start-up from random divider states
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=[8, 15])
async def start_up(dut, corner, ratio):
    seed = {"tt": 11, "ss": 12, "ff": 13}[corner] * 100 + ratio
    bench = Bench(dut, f"start_up_{corner}_{ratio}", seed=seed)
    while bench.divider.ratio == ratio:
        bench.divider.ratio = bench.rng.randint(8, 15)
    parts = parts_at(corner)
    await bench.start(ModelSource(parts, bench.divider, bench.rng), ratio=ratio)

    # the first count ends when band 1 goes out
    first = await bench.until(lambda: bench.value("band") == 1, START_LIMIT)
    bench.check(first is not None, "no band search")
    bench.check(bench.divider.loads >= 1 and bench.divider.ratio == ratio,
                f"band 0 counted with the divider at {bench.divider.ratio}")

    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    bench.check(bench.value("cal_fail") == 0, "cal_fail set")
    bench.check(bench.clk_en_rises == 0 and bench.value("clk_en") == 0,
                "clk_en high before the first lock")
    band = bench.value("band")
    check_band(bench, parts, ratio, band, "start-up")

    fast = await bench.until(lambda: bench.value("gear_sel") != 4, 200)
    bench.check(fast is not None and abs(fast + 1 - 64) <= 1,
                f"fast gear held {fast} cycles, not 64")
    bench.check(bench.value("gear_sel") == 1, f"narrow gear code {bench.value('gear_sel')}, not 1")

    taken = await locked(bench)
    bench.check(taken is not None, "no lock")
    vctrl = None
    if taken is not None:
        await enabled(bench, "start-up")
        check_locked_loop(bench, ratio, "lock")
        vctrl = round(bench.source.loop.vctrl, 3)
        bench.check(0.15 <= vctrl <= 0.55, f"locked at {vctrl} V, outside 0.15 to 0.55 V")
        await hold_lock(bench, 2, "lock")
    bench.check(await bench.read(RATIO) & 15 == ratio, "RATIO register differs from the request")
    bench.finish(lock_cycles=taken, band=band, vctrl=vctrl, table=await bench.table())


# ----------------------------------------------------------------------------
# Calibration that cannot succeed
# ----------------------------------------------------------------------------
@cocotb.test()
async def calibration_fails(dut):
    bench = Bench(dut, "calibration_fails", seed=21)
    parts = parts_at("tt", scale=0.5)
    await bench.start(ModelSource(parts, bench.divider, bench.rng), ratio=15)

    taken = await bench.until(lambda: bench.value("cal_fail") == 1, START_LIMIT)
    bench.check(taken is not None, "cal_fail never set with every band far below 3.75 GHz")
    bench.check(bench.value("preset_en") == 1, "preset released after a failed calibration")
    seen = await locked(bench, 5 * WINDOW)
    bench.check(seen is None, f"lock flagged {seen} cycles after cal_fail")
    bench.check(bench.lock_cycles == 0, f"lock high for {bench.lock_cycles} cycles")
    bench.check(bench.clk_en_rises == 0, "clk_en rose after cal_fail")
    bench.check(bench.value("cal_fail") == 1, "cal_fail cleared with no new request")

    # a ratio the scaled bands do reach clears it
    await bench.set_ratio(8)
    taken = await bench.until(lambda: bench.value("preset_en") == 0, 200)
    bench.check(taken is not None, "no release after a reachable request")
    bench.check(bench.value("cal_fail") == 0, "cal_fail still set after a reachable request")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock at N = 8 after the failed calibration")
    if taken is not None:
        await enabled(bench, "after cal_fail")
        check_locked_loop(bench, 8, "after cal_fail")
    bench.finish()


# ----------------------------------------------------------------------------
# Band counts of a directly driven div_clk
# ----------------------------------------------------------------------------
# Rates of div_clk over ref_clk by band (0.70 elsewhere) and the band taken
# at N = 12. A rate of 1.07 counts 68 or 69, more than the reserve above 64,
# and 0.96 counts 61 or 62, so the band below wins whichever code it has.
RATES = {
    "centred":         ({3: 1.05, 7: 1.00, 11: 0.95}, 7),
    "far_above_last":  ({5: 0.96, 6: 1.07}, 5),
    "far_above_first": ({5: 1.07, 6: 0.96}, 6),
}


@cocotb.test()
@cocotb.parametrize(case=list(RATES))
async def band_counts(dut, case):
    rates, wanted = RATES[case]
    name = "band_counts" if case == "centred" else f"band_counts_{case}"
    bench = Bench(dut, name, seed=31)
    source = DirectSource(rate_of_band=lambda band: rates.get(band, 0.70))
    await bench.start(source, ratio=12)

    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    counts = await bench.table()
    expected = {band: 64 * rates.get(band, 0.70) for band in range(16)}
    for band, count in enumerate(counts):
        low, high = math.floor(expected[band]), math.ceil(expected[band])
        bench.check(low <= count <= high,
                    f"band {band} counted {count}, expected {expected[band]:.1f}")
    band = bench.value("band")
    bench.check(band == wanted, f"band {band} chosen, not {wanted}")
    model = bands.choose_band(dict(enumerate(counts)), 12, 12)
    bench.check(band == model, f"band {band} chosen, model.bands takes {model} on the same table")
    if case != "centred":
        bench.finish(counts=counts, band=band)
        return

    bench.check(counts[7] == 64, f"in-phase band counted {counts[7]}, not 64")
    taken = await locked(bench)
    bench.check(taken is not None and taken <= 4 * WINDOW + 8,
                f"in-phase div_clk locked after {taken} cycles")
    if taken is not None:
        await hold_lock(bench, 2, "in phase")
    bench.finish(counts=counts)


# ----------------------------------------------------------------------------
# Requests on consecutive cycles at stepped div_clk phases
# ----------------------------------------------------------------------------
@cocotb.test()
async def consecutive_requests(dut):
    bench = Bench(dut, "consecutive_requests", seed=41)
    source = DirectSource(ring=3e9, ratio=bench.divider.ratio)
    await bench.start(source, ratio=12)
    # A wider keep limit (12.5 %) keeps N = 11 to 13 in the band, so most
    # steps here take the timed path. The ring is never retuned, so
    # re-selection is off to keep timeouts from starting band tables.
    await bench.write(KEEP, 32)
    await bench.write(CONTROL, 0)

    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    await bench.cycles(100)

    for step in range(8):
        source.shift(step * REF_PERIOD / 8)
        await bench.cycles(1)
        loads, toggles = bench.divider.loads, bench.toggles
        burst = [(bench.rng.randint(8, 15), 1), (bench.rng.choice([11, 12, 13]), 2),
                 (bench.rng.randint(8, 15), 1), (bench.rng.choice([11, 12, 13]), 1),
                 (bench.rng.choice([11, 12, 13]), 0)]
        for ratio, hold in burst:
            await bench.set_ratio(ratio)
            if hold > 1:
                await bench.cycles(hold - 1)
        final = burst[-1][0]
        # a request outside the table's span passes through a preset
        await bench.cycles(PRESET_LENGTH + 120)
        p = bench.value("p")
        reported = await bench.read(RATIO) & 15
        tag = f"phase step {step}"
        bench.check(reported == final, f"{tag}: RATIO reads {reported}, request {final}")
        bench.check(8 + p == reported, f"{tag}: p gives {8 + p}, RATIO {reported}")
        bench.check(bench.divider.ratio == reported,
                    f"{tag}: divider divides by {bench.divider.ratio}, RATIO {reported}")
        bench.check(bench.divider.loads - loads == bench.toggles - toggles,
                    f"{tag}: {bench.divider.loads - loads} loads for "
                    f"{bench.toggles - toggles} toggles")
    bench.finish()


# ----------------------------------------------------------------------------
# Ratio change during the band search
# ----------------------------------------------------------------------------
@cocotb.test()
async def change_during_search(dut):
    bench = Bench(dut, "change_during_search", seed=51)
    parts = parts_at("tt")
    await bench.start(ModelSource(parts, bench.divider, bench.rng), ratio=8)

    start = await bench.until(lambda: bench.value("preset_en") == 1, START_LIMIT)
    bench.check(start is not None, "no preset at start-up")
    await bench.cycles(300)
    await bench.set_ratio(15)
    held = await bench.until(lambda: bench.value("p") != 0, 2000)
    bench.check(held is not None and held + 300 >= 16 * 80,
                f"p moved {held} cycles after the request, inside the band search")

    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    tables = await bench.read(RATIO)
    bench.check(tables >> 4 == 8, f"table counted at N = {tables >> 4}, not 8")
    bench.check(tables & 15 == 15, f"ratio {tables & 15} applied, not 15")
    check_band(bench, parts, 15, bench.value("band"), "after the search", table_ratio=8)
    taken = await locked(bench)
    bench.check(taken is not None, "no lock at N = 15")
    if taken is not None:
        check_locked_loop(bench, 15, "N = 15")
    bench.finish()


# ----------------------------------------------------------------------------
# Steps between N = 8 and 15, steps inside a band and a gated step
# ----------------------------------------------------------------------------
async def step_to(bench, ratio, tag):
    """Request ratio and follow the loop back to lock.

    Returns whether the band changed, whether clk_en stayed high and, on a
    change, how far from vmid the model's filter was released. The preset
    must last until C1 has reached vmid through R1, so that the filter, once
    C1 and C2 share their charge, starts the loop within VMID_ERROR of vmid.
    """
    rises = bench.preset_rises
    falls = bench.clk_en_falls
    releases = len(bench.source.releases)
    await bench.set_ratio(ratio)
    dropped = await bench.until(lambda: bench.value("lock") == 0, 8)
    bench.check(dropped is not None, f"{tag}: lock still high after the request")
    taken = await locked(bench, 12 * WINDOW)
    bench.check(taken is not None, f"{tag}: no lock after the step")
    if taken is not None:
        await enabled(bench, tag)
        check_locked_loop(bench, ratio, tag)

    changed = bench.preset_rises > rises
    error = None
    if changed:
        vmid = bench.source.loop.parts.vmid
        released = bench.source.releases[releases:]
        bench.check(len(released) == 1, f"{tag}: {len(released)} preset releases in the model")
        bench.check(bench.preset_length == PRESET_LENGTH,
                    f"{tag}: preset held {bench.preset_length} cycles, not {PRESET_LENGTH}")
        if released:
            error = abs(released[-1] - vmid)
            bench.check(error <= VMID_ERROR,
                        f"{tag}: filter released {error * 1e3:.1f} mV from vmid")
    return changed, bench.clk_en_falls == falls, error


@cocotb.test()
async def ratio_steps(dut):
    bench = Bench(dut, "ratio_steps", seed=61)
    parts = parts_at("tt")
    await bench.start(ModelSource(parts, bench.divider, bench.rng), ratio=8)
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, "no lock at N = 8")
    await enabled(bench, "N = 8")

    # The table is counted at N = 8. Band changes go behind the gate, the
    # step down from 15 keeps clk_en high, and the step back up to 15 is
    # gated inside its band.
    errors = {}
    for start, ratio, band_change, closes in ((8, 15, True, True), (15, 14, False, False),
                                              (14, 15, False, True), (15, 8, True, True),
                                              (8, 11, True, True)):
        tag = f"{start} to {ratio}"
        gated_before = bench.gated_steps
        changed, held, errors[tag] = await step_to(bench, ratio, tag)
        bench.check(changed == band_change,
                    f"{tag}: band {'kept' if band_change else 'changed'}")
        bench.check(held != closes, f"{tag}: clk_en {'high' if closes else 'low'} through the step")
        if closes and not band_change:
            bench.check(bench.gated_steps == gated_before + 1, f"{tag}: no gated step seen")
    check_band(bench, parts, 11, bench.value("band"), "N = 11", table_ratio=8)

    # the relock case: 11 to 12 inside one band, clk_en high throughout
    rises, falls = bench.preset_rises, bench.clk_en_falls
    await bench.set_ratio(12)
    fast = await bench.until(lambda: bench.value("gear_sel") == 4, 8)
    narrow = await bench.until(lambda: bench.value("gear_sel") != 4, 200)
    bench.check(fast is not None and narrow is not None and abs(narrow + 1 - 64) <= 1,
                f"fast gear held {narrow} cycles after the step, not 64")
    taken = await locked(bench, 12 * WINDOW)
    bench.check(taken is not None, "11 to 12: no lock")
    if taken is not None:
        check_locked_loop(bench, 12, "11 to 12")
    bench.check(bench.preset_rises == rises, "11 to 12 changed band")
    bench.check(bench.clk_en_falls == falls and bench.value("clk_en") == 1,
                "11 to 12: clk_en fell inside the band")
    bench.finish(release_error_mv={tag: None if error is None else round(error * 1e3, 3)
                                   for tag, error in errors.items()})


# ----------------------------------------------------------------------------
# Loss of lock with a div_clk offset
# ----------------------------------------------------------------------------
@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut, "loss_of_lock", seed=71)
    source = DirectSource()
    await bench.start(source, ratio=12)
    trips = {}

    # 1 % slow with re-selection, 0.3 % fast without it
    for run, (offset, reselect, windows) in enumerate(((0.01, 1, 2), (-0.003, 0, 4))):
        tag = f"{-offset:+.1%}"
        if run:
            source.period = REF_PERIOD
            await bench.reset()
        await bench.cycles(3)
        await bench.write(CONTROL, reselect)
        taken = await released(bench)
        bench.check(taken is not None, f"{tag}: preset never released")
        taken = await locked(bench)
        bench.check(taken is not None, f"{tag}: no lock before the offset")
        await enabled(bench, tag)
        source.retime(period=REF_PERIOD * (1 + offset))

        taken = await bench.until(lambda: bench.value("lol") == 1, windows * WINDOW + 16)
        trips[tag] = taken
        bench.check(taken is not None, f"{tag}: lol not set within {windows} windows")
        bench.check(bench.value("lock") == 0, f"{tag}: lock still high with lol set")
        bench.check(bench.value("clk_en") == 0, f"{tag}: clk_en high with lol set")
        rises = bench.clk_en_rises
        if reselect:
            start = await bench.until(lambda: bench.value("preset_en") == 1, 8)
            bench.check(start is not None, f"{tag}: no new band table after lol")
        else:
            start = await bench.until(lambda: bench.value("preset_en") == 1, 3 * WINDOW)
            bench.check(start is None, f"{tag}: band table restarted with re-selection off")
        relock = await locked(bench, 3 * WINDOW)
        bench.check(relock is None, f"{tag}: lock flagged {relock} cycles after lol")
        bench.check(bench.clk_en_rises == rises, f"{tag}: clk_en rose after lol with no lock")
        await bench.write(STATUS, 0x02)
        await bench.cycles(2)
        bench.check(bench.value("lol") == 0, f"{tag}: lol not cleared by a write")
    bench.finish(lol_cycles={tag: taken for tag, taken in trips.items()})


# ----------------------------------------------------------------------------
# Relock that cannot reach its frequency
# ----------------------------------------------------------------------------
@cocotb.test()
async def relock_timeout(dut):
    """Table counted cold at N = 11, ring then 8 % slower, step to 12.

    Band 8 keeps the step with its lock point at 0.48 V of the cold curve,
    but the slowed ring tops out at 2.976 GHz, short of 3.0 GHz.
    """
    bench = Bench(dut, "relock_timeout", seed=121)
    parts = parts_at("tt")
    source = ModelSource(parts, bench.divider, bench.rng)
    await bench.start(source, ratio=11)
    await bench.cycles(3)
    await bench.write(CONTROL, 0)
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, "no lock at N = 11")
    await enabled(bench, "N = 11")
    band = bench.value("band")

    # re-selection off: lol set, lock never flagged
    rises = bench.preset_rises
    source.loop.parts = dataclasses.replace(parts, oscillator=scaled(parts.oscillator, 0.92))
    await bench.set_ratio(12)
    dropped = await bench.until(lambda: bench.value("lock") == 0, 8)
    bench.check(dropped is not None, "lock still high after the request")
    lock_cycles = bench.lock_cycles
    first = await bench.until(lambda: bench.value("lol") == 1, TIMEOUT + WINDOW)
    bench.check(first is not None and first >= TIMEOUT,
                f"re-selection off: lol set {first} cycles after the step, not after "
                f"{TIMEOUT}")
    bench.check(bench.preset_rises == rises and bench.value("band") == band,
                "the step to 12 left its band")
    bench.check(bench.clk_en_falls == 1 and bench.value("clk_en") == 0,
                "clk_en did not fall once, at lol")
    quiet = await bench.until(lambda: bench.value("preset_en") == 1
                              or bench.value("lock") == 1, 2 * WINDOW)
    bench.check(quiet is None, "re-selection off: band table or lock after lol")

    # re-selection on: the next timeout starts a band table, and the loop locks
    await bench.write(STATUS, 0x02)
    await bench.write(CONTROL, 1)
    second = await bench.until(lambda: bench.value("lol") == 1, TIMEOUT)
    bench.check(second is not None, "re-selection on: no second lol")
    bench.check(bench.lock_cycles == lock_cycles,
                f"lock flagged for {bench.lock_cycles - lock_cycles} cycles without the "
                "frequency")
    search = await bench.until(lambda: bench.value("preset_en") == 1, 8)
    bench.check(search is not None, "re-selection on: no band table after lol")
    taken = await released(bench, 2 * START_LIMIT)
    bench.check(taken is not None, "preset never released after the new table")
    bench.check(bench.clk_en_rises == 1, "clk_en rose before the new lock")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock after the new table")
    if taken is not None:
        await enabled(bench, "new table")
        slowed = source.loop.parts
        check_band(bench, slowed, 12, bench.value("band"), "new table")
        check_locked_loop(bench, 12, "new table")
    bench.finish(first_band=band, last_band=bench.value("band"), lol_cycles=first)


# ----------------------------------------------------------------------------
# Gated, withdrawn and recalibrated steps
# ----------------------------------------------------------------------------
@cocotb.test()
async def gate_paths(dut):
    """div_clk from a 3.5 GHz ring in every band, so only N = 14 locks."""
    bench = Bench(dut, "gate_paths", seed=141)
    source = DirectSource(ring=3.5e9, ratio=bench.divider.ratio)
    await bench.start(source, ratio=14)
    await bench.cycles(3)
    await bench.write(CONTROL, 0)
    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock at N = 14")
    await enabled(bench, "N = 14")

    # 14 to 15 keeps the band behind the gate, and 15 to 14 relocks
    falls, gated, rises = bench.clk_en_falls, bench.gated_steps, bench.preset_rises
    await bench.set_ratio(15)
    moved = await bench.until(lambda: bench.value("p") == 7, 16)
    bench.check(moved is not None, "14 to 15 never went out")
    bench.check(bench.gated_steps == gated + 1 and bench.clk_en_falls == falls + 1,
                "14 to 15 went out without clk_en falling first")
    await bench.set_ratio(14)
    taken = await locked(bench)
    bench.check(taken is not None, "no lock back at N = 14")
    await enabled(bench, "back at 14")
    bench.check(bench.preset_rises == rises, "the steps between 14 and 15 left the band")

    # a request withdrawn while clk_en is falling never reaches the divider
    falls, loads = bench.clk_en_falls, bench.divider.loads
    await bench.set_ratio(15)
    await bench.cycles(1)
    await bench.set_ratio(14)
    await bench.cycles(8)
    bench.check(bench.clk_en_falls == falls + 1, "no gate wait for the withdrawn step")
    bench.check(bench.value("p") == 6 and bench.divider.loads == loads,
                "the withdrawn step reached the divider")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock after the withdrawn step")
    await enabled(bench, "after the withdrawn step")

    # a recalibration written during the wait goes first, the step after it
    rises = bench.preset_rises
    await bench.set_ratio(15)
    fell = await bench.until(lambda: bench.value("clk_en") == 0, 8)
    bench.check(fell is not None, "clk_en did not fall for 14 to 15")
    await bench.write(CONTROL, 0x02)
    taken = await released(bench, 2 * 16 * 80)
    bench.check(taken is not None and bench.preset_rises == rises + 1,
                "no band table after the recalibration")
    reported = await bench.read(RATIO)
    bench.check(reported == 0xEF, f"RATIO reads {reported:#x}, not a table at 14 and N = 15")
    bench.finish()


# ----------------------------------------------------------------------------
# Keep test over each corner's band table
# ----------------------------------------------------------------------------
def keeps(count, table_ratio, ratio, limit):
    """The keep rule: distance plus one count within limit / 256 of the target."""
    return 4 * (abs(count * table_ratio - 64 * ratio) + table_ratio) <= limit * ratio


async def move(bench, ratio, limit=400):
    """Request ratio; wait until it is out with the preset released."""
    await bench.set_ratio(ratio)
    return await bench.until(lambda: bench.value("p") == ratio - 8
                             and bench.value("preset_en") == 0, limit)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def keep_window(dut, corner):
    """A band table at every N, counted from the corner's curve at vmid.

    The band chosen at each N must be the one that model.bands takes from
    the same counts, and its lock point at that N must lie inside 0.15 to
    0.55 V of its curve. From it the bench steps one up and one down, then
    through N = 8 to 15 and back, and every step that keeps its band must
    lock inside the same range.
    """
    bench = Bench(dut, f"keep_window_{corner}", seed=131)
    oscillator = oscillator_at(corner)
    source = DirectSource(ring_of_band=lambda band: oscillator.freq(band, VMID),
                          ratio=bench.divider.ratio)
    await bench.start(source, ratio=8)
    await bench.cycles(3)
    # the ring never locks
    await bench.write(CONTROL, 0)
    limit = await bench.read(KEEP)
    bench.check(limit == KEEP_LIMIT, f"KEEP reads {limit} at reset, not {KEEP_LIMIT}")
    gate = await bench.read(GATE)
    bench.check(gate == GATE_RATIO, f"GATE reads {gate} at reset, not {GATE_RATIO}")
    taken = await released(bench)
    bench.check(taken is not None, "preset never released")

    kept_of_one, steps_of_one, kept, lowest, highest = [], 0, 0, None, None
    chosen, chosen_points = {}, {}
    for table_ratio in range(8, 16):
        if table_ratio > 8:
            moved = await move(bench, table_ratio)
            bench.check(moved is not None, f"N = {table_ratio} never went out")
            await bench.write(CONTROL, 0x02)
            taken = await released(bench)
            bench.check(taken is not None, f"no band table at N = {table_ratio}")
        counts = await bench.table()
        reported = await bench.read(RATIO)
        bench.check(reported >> 4 == table_ratio,
                    f"table counted at N = {reported >> 4}, not {table_ratio}")
        home = bench.value("band")
        model = bands.choose_band(dict(enumerate(counts)), table_ratio, table_ratio)
        bench.check(home == model, f"table at {table_ratio}: band {home} chosen, model.bands "
                                   f"takes {model} from the same counts")
        point = oscillator.vctrl_for(home, table_ratio / REF_PERIOD)
        bench.check(point is not None and PUMP_RANGE[0] <= point <= PUMP_RANGE[1],
                    f"table at {table_ratio}: band {home} locks at {point} V")
        chosen[table_ratio] = home
        chosen_points[table_ratio] = None if point is None else round(point, 3)
        probes = [ratio for ratio in (table_ratio + 1, table_ratio, table_ratio - 1, table_ratio)
                  if 8 <= ratio <= 15]
        plan = probes + list(range(8, 16)) + list(range(14, 7, -1))
        ratio = table_ratio
        for index, target in enumerate(plan):
            if target == ratio:
                continue
            band, rises = bench.value("band"), bench.preset_rises
            tag = f"table at {table_ratio}, band {band}, {ratio} to {target}"
            moved = await move(bench, target)
            bench.check(moved is not None, f"{tag}: ratio never went out")
            held = bench.preset_rises == rises
            bench.check(held == keeps(counts[band], table_ratio, target, limit),
                        f"{tag}: count {counts[band]} {'kept' if held else 'left'} the band")
            if held:
                kept += 1
                point = oscillator.vctrl_for(band, target / REF_PERIOD)
                bench.check(point is not None and PUMP_RANGE[0] <= point <= PUMP_RANGE[1],
                            f"{tag}: kept with its lock point at {point} V")
                if point is not None:
                    lowest = point if lowest is None else min(lowest, point)
                    highest = point if highest is None else max(highest, point)
            if index < len(probes) and ratio == table_ratio:
                steps_of_one += 1
                if held:
                    kept_of_one.append(f"{ratio}>{target}")
            ratio = target
    found = [point for point in chosen_points.values() if point is not None]
    bench.finish(kept_steps=kept, steps_of_one=steps_of_one, kept_of_one=kept_of_one,
                 lock_point_range=[None if lowest is None else round(lowest, 3),
                                   None if highest is None else round(highest, 3)],
                 chosen_bands=chosen, chosen_lock_points=chosen_points,
                 chosen_lock_range=[min(found), max(found)] if found else [None, None])


# ----------------------------------------------------------------------------
# Jitter with the skew swept at the lock capture
# ----------------------------------------------------------------------------
SKEWS_NS = (-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5)


@cocotb.test()
async def jitter_skew(dut):
    bench = Bench(dut, "jitter_skew", seed=81)
    source = DirectSource(jitter=30e-12, rng=bench.rng, skew=SKEWS_NS[0] * 1e-9)
    await bench.start(source, ratio=12)
    delays = {}
    for index, skew in enumerate(SKEWS_NS):
        tag = f"skew {skew:+.1f} ns"
        if index:
            source.skew = skew * 1e-9
            await bench.reset()
        taken = await released(bench)
        bench.check(taken is not None, f"{tag}: preset never released")
        taken = await locked(bench)
        delays[skew] = taken
        bench.check(taken is not None and taken <= 4 * WINDOW + 8,
                    f"{tag}: lock {taken} cycles after release, not after four windows")
        if taken is not None:
            await hold_lock(bench, 2, tag)
    bench.finish(lock_cycles=delays)


# ----------------------------------------------------------------------------
# Gear codes and rejected ratios
# ----------------------------------------------------------------------------
@cocotb.test()
async def gear_and_ratio_limits(dut):
    bench = Bench(dut, "gear_and_ratio_limits", seed=91)
    await bench.start(DirectSource(), ratio=12, gear=0)
    await bench.cycles(3)

    for value, expect in ((7, 4), (0, 1), (5, 4), (255, 4), (2, 2), (3, 3)):
        await bench.write(FAST_CODE, value)
        got = await bench.read(FAST_CODE)
        bench.check(got == expect, f"fast code {value} reads {got}, not {expect}")
    for value, expect in ((0, 1), (20, 20)):
        await bench.write(FAST_HOLD, value)
        got = await bench.read(FAST_HOLD)
        bench.check(got == expect, f"fast hold {value} reads {got}, not {expect}")
    got = await bench.read(PRESET_HOLD)
    bench.check(got == PRESET_LENGTH - 1,
                f"preset hold reads {got} at reset, not {PRESET_LENGTH - 1}")
    # a hold shorter than the preset's settling is raised to it
    for value in (0, 16, 100, PRESET_LENGTH - 1):
        await bench.write(PRESET_HOLD, value)
        got = await bench.read(PRESET_HOLD)
        bench.check(got == PRESET_LENGTH - 1,
                    f"preset hold {value} reads {got}, not {PRESET_LENGTH - 1}")

    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    bench.check(bench.value("gear_sel") == 3, f"fast gear code {bench.value('gear_sel')}, not 3")
    narrow = await bench.until(lambda: bench.value("gear_sel") != 3, 100)
    bench.check(narrow is not None and narrow + 1 == 20, f"fast gear held {narrow} cycles, not 20")

    for gear, expect in ((0, 1), (7, 4), (5, 4), (4, 4), (2, 2), (1, 1)):
        dut.gear.value = gear
        await bench.cycles(2)
        bench.check(bench.value("gear_sel") == expect,
                    f"narrow code {gear} drives {bench.value('gear_sel')}, not {expect}")
        got = await bench.read(NARROW)
        bench.check(got == expect, f"narrow code {gear} reads {got}, not {expect}")

    # out-of-range ratios are flagged and never applied
    p = bench.value("p")
    for bad in (0, 3, 7):
        await bench.set_ratio(bad)
        await bench.cycles(4)
        bench.check(bench.value("bad_ratio") == 1, f"N = {bad} not flagged")
        await bench.write(STATUS, 0x08)
        await bench.cycles(1)
        bench.check(bench.value("bad_ratio") == 1, f"N = {bad} cleared while still requested")
        await bench.set_ratio(12)
        await bench.cycles(4)
        await bench.write(STATUS, 0x08)
        await bench.cycles(1)
        bench.check(bench.value("bad_ratio") == 0, f"N = {bad} flag not cleared")
        bench.check(bench.value("p") == p and bench.value("n_req") == bench.n_req_last,
                    f"N = {bad} reached the divider")
    await bench.set_ratio(5)
    await bench.set_ratio(12)
    await bench.cycles(4)
    bench.check(bench.value("bad_ratio") == 0, "a one-cycle value was flagged")
    got = await bench.read(RATIO)
    bench.check(got & 15 == 12 and bench.divider.ratio == 12,
                f"ratio {got & 15} after bad requests")
    bench.finish()


# ----------------------------------------------------------------------------
# Ring drift over temperature
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(reserve=[RESERVE_COUNTS, 0])
async def band_drift(dut, reserve):
    bench = Bench(dut, f"band_drift_reserve_{reserve}", seed=101)
    parts = parts_at("tt")
    source = ModelSource(parts, bench.divider, bench.rng)
    await bench.start(source, ratio=12)
    await bench.cycles(3)
    await bench.write(RESERVE, reserve)
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, "no lock before the drift")
    first = bench.value("band")
    history = len(source.loop.history)

    # the ring slows by 14 %, as from -40 to 100 C (ring bench, tt)
    for step in range(1, 15):
        source.loop.parts = dataclasses.replace(
            parts, oscillator=scaled(parts.oscillator, 1 - 0.01 * step))
        await bench.cycles(100)
    # The band in use keeps lock, or loses it near the end of the drift and
    # the band is chosen again, so lock is read only once it holds.
    held, losses = False, 0
    for _ in range(DRIFT_RELOCKS):
        taken = await bench.until(lambda: bench.value("lock") == 1
                                  and bench.value("preset_en") == 0, 16 * WINDOW)
        if taken is None:
            break
        await bench.write(STATUS, 0x02)
        if await lock_drop(bench, 2) is None:
            held = True
            break
        losses += 1
    bench.check(held, f"after the drift: no lock held for two windows in {losses + 1} tries")
    peak = max(vctrl for _, vctrl in source.loop.history[history:])
    if held:
        check_locked_loop(bench, 12, "after the drift")
    bench.finish(first_band=first, last_band=bench.value("band"), losses=losses,
                 vctrl_peak=round(peak, 3), vctrl_end=round(source.loop.vctrl, 3))


# ----------------------------------------------------------------------------
# Recalibration by register, and a divider that never answers
# ----------------------------------------------------------------------------
@cocotb.test()
async def recalibration(dut):
    bench = Bench(dut, "recalibration", seed=111)
    source = DirectSource()
    await bench.start(source, ratio=12)
    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock before recalibration")

    await bench.write(CONTROL, 0x03)
    start = await bench.until(lambda: bench.value("preset_en") == 1, 8)
    bench.check(start is not None, "no new band table after a recal write")
    bench.check(bench.value("lock") == 0, "lock high in the new band table")
    taken = await released(bench)
    bench.check(taken is not None, "preset never released after recal")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock after recal")

    # with div_clk stopped, n_ack never returns and the start-up gives up
    source.stopped = True
    await bench.reset()
    failed = await bench.until(lambda: bench.value("cal_fail") == 1, 64 + 256 + 16)
    bench.check(failed is not None, "cal_fail not set with no n_ack")
    bench.check(bench.value("preset_en") == 1, "preset released with no n_ack")
    seen = await locked(bench, 2 * WINDOW)
    bench.check(seen is None, "lock flagged with div_clk stopped")

    source.stopped = False
    await bench.write(CONTROL, 0x03)
    taken = await released(bench, 2 * START_LIMIT)
    bench.check(taken is not None, "no release after recal with div_clk back")
    bench.check(bench.value("cal_fail") == 0, "cal_fail still set after a good table")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock after recal with div_clk back")
    bench.finish()


# ----------------------------------------------------------------------------
# Stopped reference and runt reference edges
# ----------------------------------------------------------------------------
def follow(bench, names):
    """Every change of the named outputs from now on, as (time, name, value)."""
    changes = []

    async def run(name):
        handle = getattr(bench.dut, name)
        while True:
            await handle.value_change
            changes.append((get_sim_time("ps") * 1e-12, name, int(handle.value)))

    for name in names:
        cocotb.start_soon(run(name))
    return changes


def first_change(changes, name, value, after=0.0, before=math.inf):
    return next((time for time, which, level in changes
                 if which == name and level == value and after < time < before), None)


async def wait_until(time):
    """Wait until a time, ref_clk running or not."""
    delay = round((time - get_sim_time("ps") * 1e-12) * 1e12)
    if delay > 0:
        await Timer(delay, unit="ps")


@cocotb.test()
async def reference_stop(dut):
    """Locked at N = 12, the reference stops low for 20 us and comes back."""
    bench = Bench(dut, "reference_stop", seed=151)
    source = ModelSource(parts_at("tt"), bench.divider, bench.rng)
    await bench.start(source, ratio=12)
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, "no lock at N = 12")
    await enabled(bench, "N = 12")
    band, loop = bench.value("band"), source.loop

    now = get_sim_time("ps") * 1e-12
    first = (math.floor(now / REF_PERIOD) + 3) * REF_PERIOD
    last, back = first - REF_PERIOD, first + STOP_LENGTH
    bench.reference.stop(first, STOP_LENGTH)
    changes = follow(bench, ("lock", "lol", "clk_en", "preset_en", "band"))

    # alarm within the watchdog's count of the last reference edge
    await wait_until(back - REF_PERIOD / 4)
    delays, edges = {}, {}
    for name, value in (("lock", 0), ("lol", 1), ("clk_en", 0)):
        at = first_change(changes, name, value, last, back)
        bench.check(at is not None, f"{name} never went to {value} with the reference stopped")
        if at is not None:
            delays[name] = round((at - last) * 1e9, 2)
            # div_clk is driven on whole picoseconds, so an edge within half a
            # picosecond of the last reference edge counts as coincident
            edges[name] = (bisect.bisect_right(loop.div_edges, at + 0.5e-12)
                           - bisect.bisect_right(loop.div_edges, last + 0.5e-12))
            bench.check(edges[name] <= ALARM_EDGES,
                        f"{name} moved {edges[name]} div_clk edges after the last reference "
                        f"edge, not within {ALARM_EDGES}")
    stopped = {name: bench.value(name) for name in ("lock", "lol", "clk_en", "preset_en")}
    bench.check(stopped == {"lock": 0, "lol": 1, "clk_en": 0, "preset_en": 0},
                f"at the end of the stop {stopped}")
    bench.check(bench.value("band") == band, "band moved with the reference stopped")
    ring_low, vctrl_low = loop.frequency(), loop.vctrl

    # band search once the reference is back, then lock
    relock = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(relock is not None, "no lock after the reference came back")
    locked_at = get_sim_time("ps") * 1e-12
    search = first_change(changes, "preset_en", 1, last)
    bench.check(search is not None and search > back,
                f"band search started at {search}, not after the return at {back}")
    moved = [(time, which) for time, which, _ in changes
             if which in ("band", "preset_en") and last < time < back]
    bench.check(not moved, f"band or preset moved with the reference stopped: {moved[:4]}")
    bench.check(first_change(changes, "lol", 0, last) is None, "lol fell after the stop")
    early = first_change(changes, "clk_en", 1, last, locked_at)
    bench.check(early is None, f"clk_en rose {early} s before the relock")
    if relock is not None:
        await enabled(bench, "after the stop")
        check_locked_loop(bench, 12, "after the stop")
    bench.finish(stop_us=STOP_LENGTH * 1e6, alarm_ns=delays, alarm_div_edges=edges,
                 ring_at_return_ghz=round(ring_low / 1e9, 4),
                 vctrl_at_return=round(vctrl_low, 3),
                 relock_cycles=relock, band_before=band, band_after=bench.value("band"))


@cocotb.test()
@cocotb.parametrize(phase=[0.25, 0.5, 0.75])
async def reference_runt(dut, phase):
    """Locked at N = 15, one runt reference edge at phase of a period."""
    bench = Bench(dut, f"reference_runt_{round(phase * 100)}", seed=161)
    source = ModelSource(parts_at("tt"), bench.divider, bench.rng)
    await bench.start(source, ratio=15)
    taken = await bench.until(lambda: bench.value("lock") == 1, START_LIMIT + LOCK_LIMIT)
    bench.check(taken is not None, "no lock at N = 15")
    await enabled(bench, "N = 15")
    loop = source.loop
    await bench.cycles(WINDOW)

    now = get_sim_time("ps") * 1e-12
    at = (math.floor(now / REF_PERIOD) + 3 + phase) * REF_PERIOD
    bench.reference.runt(at)
    changes = follow(bench, ("lock", "lol", "clk_en"))
    loop.frequency_peak, loop.peak_time = loop.frequency(), loop.time
    before = loop.frequency()

    # one count of slip is held, and the loop pulls back
    await hold_lock(bench, 2, f"runt at {phase}")
    bench.check(not changes, f"lock, lol or clk_en moved after the runt: {changes[:4]}")
    check_locked_loop(bench, 15, f"runt at {phase}")
    peak = loop.frequency_peak
    bench.finish(phase=phase, lock=bench.value("lock"), lol=bench.value("lol"),
                 clk_en=bench.value("clk_en"), changes=len(changes),
                 ring_before_ghz=round(before / 1e9, 4), peak_ghz=round(peak / 1e9, 4),
                 peak_after_runt_ns=round((loop.peak_time - at) * 1e9, 2))


# ----------------------------------------------------------------------------
# Slip that leaks
# ----------------------------------------------------------------------------
@cocotb.test()
async def slip_leak(dut):
    """A steady slip of one a window, then single extra divided edges apart."""
    bench = Bench(dut, "slip_leak", seed=171)
    source = DirectSource()
    await bench.start(source, ratio=12)
    await bench.cycles(3)
    # re-selection off, so each loss of lock relocks in place
    await bench.write(CONTROL, 0)
    taken = await released(bench)
    bench.check(taken is not None, "preset never released")
    taken = await locked(bench)
    bench.check(taken is not None, "no lock")
    await enabled(bench, "in phase")

    # steady slip of one a window
    source.retime(period=REF_PERIOD * WINDOW / (WINDOW + 1))
    steady = await bench.until(lambda: bench.value("lol") == 1, 3 * WINDOW + 16)
    bench.check(steady is not None, "a slip of one a window never raised lol")
    bench.check(bench.value("lock") == 0, "lock high with lol set")
    await enabled_low(bench, "steady slip")
    source.retime(period=REF_PERIOD)
    await relock(bench, "steady slip")

    # two slips ten windows apart add up
    source.add_edge()
    await hold_lock(bench, 10, "first of two slips near")
    source.add_edge()
    near = await bench.until(lambda: bench.value("lol") == 1, 2 * WINDOW + 16)
    bench.check(near is not None, "two slips ten windows apart never raised lol")
    bench.check(bench.value("lock") == 0, "lock high with lol set")
    await enabled_low(bench, "near slips")
    await relock(bench, "near slips")

    # two slips far apart are forgotten
    source.add_edge()
    await hold_lock(bench, APART, "first of two slips far apart")
    source.add_edge()
    await hold_lock(bench, 2, f"second slip {APART} windows on")
    bench.finish(steady_lol_cycles=steady, near_lol_cycles=near)


async def enabled_low(bench, tag):
    taken = await bench.until(lambda: bench.value("clk_en") == 0, 3)
    bench.check(taken is not None, f"{tag}: clk_en high after lol")


async def relock(bench, tag):
    """Lock again in place and clear lol."""
    taken = await locked(bench)
    bench.check(taken is not None, f"{tag}: no relock")
    await enabled(bench, tag)
    await bench.write(STATUS, 0x02)
    await bench.cycles(1)
    bench.check(bench.value("lol") == 0, f"{tag}: lol not cleared")
