# ----------------------------------------------------------------------------
# divider.py : divided phases, period counts and divider delay
# ----------------------------------------------------------------------------
"""Times are in seconds. A load is (time, ratio): the ratio governs every
divided period that starts after that time, up to the next load. A change
is (time, old ratio, new ratio), timed at its request.
"""

import numpy as np

from model.measure import _increasing, _scalar
from model.measure import crossing_phases as phases  # noqa: F401, the divider bench's phases

SHORT_FRACTION = 0.95


# -- Phases and counts -------------------------------------------------------

def input_counts(div_rises, input_rises):
    """Input rising edges within each divided period [d_k, d_k+1)."""
    div = _increasing(div_rises, "div_rises")
    clock = _increasing(input_rises, "input_rises")
    if div.size < 2:
        raise ValueError("fewer than two divided edges")
    if clock[0] > div[0] or clock[-1] < div[-1]:
        raise ValueError("the input record does not cover the divided edges")
    return np.diff(np.searchsorted(clock, div, side="left"))


def _loads(loads):
    if not loads:
        raise ValueError("no load")
    times = _increasing([time for time, _ in loads], "load times")
    ratios = [int(ratio) for _, ratio in loads]
    if any(ratio < 1 or ratio != value for ratio, (_, value) in zip(ratios, loads)):
        raise ValueError("ratios must be positive whole numbers")
    return times, ratios


def periods(div_rises, loads):
    """Ratio governing each divided period, or None where a load falls inside.

    Periods before the first load get 0.
    """
    div = _increasing(div_rises, "div_rises")
    times, ratios = _loads(loads)
    result = []
    for begin, end in zip(div[:-1], div[1:]):
        last = np.searchsorted(times, begin, side="right") - 1
        if np.any((times > begin) & (times < end)):
            result.append(None)
        else:
            result.append(ratios[last] if last >= 0 else 0)
    return result


# -- Ratio check -------------------------------------------------------------

def ratio_errors(div_rises, input_rises, loads):
    """Divided periods from the first load that do not hold their ratio.

    A period with a load inside it may hold the ratio before the load or the
    one loaded. Every load must govern at least one whole period, else the
    record is taken as broken and the check fails.
    """
    div = _increasing(div_rises, "div_rises")
    counts = input_counts(div, input_rises)
    times, ratios = _loads(loads)
    errors = 0
    whole = np.zeros(len(ratios), int)
    for index, count in enumerate(counts):
        begin, end = div[index], div[index + 1]
        last = int(np.searchsorted(times, begin, side="right")) - 1
        if last < 0:
            continue
        inside = np.flatnonzero((times > begin) & (times < end))
        if inside.size:
            allowed = {ratios[last]} | {ratios[k] for k in inside}
            errors += int(count not in allowed)
        else:
            whole[last] += 1
            errors += int(count != ratios[last])
    if np.any(whole == 0):
        missing = int(np.flatnonzero(whole == 0)[0])
        raise ValueError(f"load {missing} at {times[missing]:g} s governs no whole period")
    return errors


def band_count_errors(div_rises, input_rises, loads, expected):
    """Wrong divided periods after each load, one count a load.

    The first `expected` periods that begin after a load are checked for
    exactly its ratio of input periods. A period missing from the record, or
    ending after the next load, counts as wrong, so a run cut short or a load
    that comes too early fails.
    """
    div = _increasing(div_rises, "div_rises")
    clock = _increasing(input_rises, "input_rises")
    times, ratios = _loads(loads)
    if int(expected) != expected or expected < 1:
        raise ValueError("expected must be a positive whole number")
    ends = np.append(times[1:], np.inf)
    result = []
    for time, ratio, end in zip(times, ratios, ends):
        after = div[div > time]
        errors = 0
        for index in range(int(expected)):
            if index + 1 >= after.size or after[index + 1] > end:
                errors += 1
                continue
            inside = np.count_nonzero((clock >= after[index]) & (clock < after[index + 1]))
            errors += int(inside != ratio)
        result.append(errors)
    return result


# -- Short phases ------------------------------------------------------------

def steady_phases(div_rises, div_falls, loads):
    """Steady high and low phase of each ratio, as medians in seconds.

    Only whole periods governed by one load are taken. Returns
    {ratio: (high, low)}.
    """
    div = _increasing(div_rises, "div_rises")
    falls = _increasing(div_falls, "div_falls")
    highs, lows = {}, {}
    for index, ratio in enumerate(periods(div, loads)):
        if not ratio:
            continue
        begin, end = div[index], div[index + 1]
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"divided period at {begin:g} s holds {inside.size} falling edges")
        highs.setdefault(ratio, []).append(inside[0] - begin)
        lows.setdefault(ratio, []).append(end - inside[0])
    return {ratio: (float(np.median(highs[ratio])), float(np.median(lows[ratio])))
            for ratio in highs}


def short_pulses(starts, widths, changes, steady, first, fraction=SHORT_FRACTION):
    """Phases shorter than `fraction` of the shortest steady phase involved.

    starts and widths are the phases, changes the ratio changes in time
    order. A phase is judged against the ratios of the change whose request
    it follows, or against `first` (the ratio before the first change) when
    it starts earlier. steady is {ratio: (high, low)}.
    """
    starts = _increasing(starts, "starts")
    widths = np.asarray(widths, dtype=float)
    if widths.shape != starts.shape or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ValueError("widths must be positive and match the starts")
    fraction = _scalar(fraction, "fraction", positive=True)
    times = _increasing([change[0] for change in changes], "change times") \
        if changes else np.array([])
    involved = [{int(first)}] + [{int(old), int(new)} for _, old, new in changes]
    missing = set().union(*involved) - set(steady)
    if missing:
        raise ValueError(f"no steady phase for ratio {sorted(missing)}")
    limits = [fraction * min(min(steady[ratio]) for ratio in ratios) for ratios in involved]
    window = np.searchsorted(times, starts, side="right")
    return int(np.count_nonzero(widths < np.take(limits, window)))


# -- Delay -------------------------------------------------------------------

def divider_delay(div_rises, input_rises):
    """Median time from the last input rising edge to each divided rising edge."""
    div = _increasing(div_rises, "div_rises")
    clock = _increasing(input_rises, "input_rises")
    index = np.searchsorted(clock, div, side="left") - 1
    if np.any(index < 0):
        raise ValueError("a divided edge comes before any input edge")
    return float(np.median(div - clock[index]))
