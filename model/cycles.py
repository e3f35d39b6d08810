# ----------------------------------------------------------------------------
# cycles.py : phase records compared cycle by cycle
# ----------------------------------------------------------------------------
"""A record is the reference edge times of a run and its phase errors there,
in seconds, as measure.phase_errors gives them. Cycles are counted from a
record's first reference edge, so two runs started alike pair by count
whatever their absolute times.
"""

import argparse
import sys

import numpy as np

from model.measure import REF_PERIOD, _increasing, _scalar, _vector

WINDOW = 32


def counts(times, period=REF_PERIOD):
    """Cycle count of each reference edge from the first, by whole periods.

    An edge more than a quarter period off the grid fails, as does a record
    that repeats a count.
    """
    times = _increasing(times, "times")
    period = _scalar(period, "period", positive=True)
    steps = (times - times[0]) / period
    index = np.rint(steps).astype(int)
    if np.any(np.abs(steps - index) > 0.25):
        raise ValueError("a reference edge lies off the period's grid")
    return index


def paired(first, second, period=REF_PERIOD):
    """Counts held by both records, with the errors of each there.

    first and second are (times, errors). Returns (counts, first errors,
    second errors).
    """
    records = []
    for name, (times, errors) in (("first", first), ("second", second)):
        errors = _vector(errors, f"{name} errors")
        index = counts(times, period)
        if index.size != errors.size:
            raise ValueError(f"the {name} record's times and errors differ in length")
        records.append((index, errors))
    common, first_at, second_at = np.intersect1d(records[0][0], records[1][0],
                                                 return_indices=True)
    if common.size == 0:
        raise ValueError("the records share no cycle")
    return common, records[0][1][first_at], records[1][1][second_at]


def window_means(errors, window=WINDOW, windows=2):
    """Means of the last `windows` runs of `window` errors, the earliest first."""
    errors = _vector(errors, "errors")
    for value, name in ((window, "window"), (windows, "windows")):
        if int(value) != value or value < 1:
            raise ValueError(f"{name} must be a positive whole number, not {value}")
    window, windows = int(window), int(windows)
    if errors.size < window * windows:
        raise ValueError(f"need {window * windows} errors, got {errors.size}")
    tail = errors[errors.size - window * windows:]
    return tail.reshape(windows, window).mean(axis=1)


def drift(errors, window=WINDOW):
    """Last window's mean less the one before it."""
    earlier, last = window_means(errors, window, 2)
    return float(last - earlier)


def settled_from(times, errors, tolerance, window=WINDOW):
    """Time from which the drift stays within tolerance to the end of the record.

    The drift at a cycle is the mean of the window ending there less the
    mean of the window before it. Returns the time of the first cycle from
    which every drift to the record's end lies within tolerance, or None
    when the last one does not. A drift that passes through zero at the turn
    of an undershoot and grows again does not count.
    """
    times = _increasing(times, "times")
    errors = _vector(errors, "errors")
    tolerance = _scalar(tolerance, "tolerance", positive=True)
    if int(window) != window or window < 1:
        raise ValueError(f"window must be a positive whole number, not {window}")
    window = int(window)
    if times.size != errors.size:
        raise ValueError(f"{times.size} times but {errors.size} errors")
    if errors.size < 2 * window:
        raise ValueError(f"need {2 * window} errors, got {errors.size}")

    sums = np.concatenate(([0.0], np.cumsum(errors)))
    means = (sums[window:] - sums[:-window]) / window
    drifts = means[window:] - means[:-window]
    outside = np.flatnonzero(np.abs(drifts) > tolerance)
    if outside.size and outside[-1] == drifts.size - 1:
        return None
    first = outside[-1] + 1 if outside.size else 0
    return float(times[2 * window - 1 + first])


def compare(first, second, window=WINDOW, period=REF_PERIOD):
    """Window means of two records over the same cycles, and their gaps.

    The windows are the last two of the cycles both records hold. Returns
    a dict of picoseconds: each record's two means, its drift and the gap
    (first less second) in each window, and the cycle span they cover.
    """
    index, first_errors, second_errors = paired(first, second, period)
    first_means = window_means(first_errors, window) * 1e12
    second_means = window_means(second_errors, window) * 1e12
    return {
        "cycles": (int(index[-2 * window]), int(index[-1])),
        "first_means_ps": first_means,
        "second_means_ps": second_means,
        "first_drift_ps": float(first_means[1] - first_means[0]),
        "second_drift_ps": float(second_means[1] - second_means[0]),
        "gaps_ps": first_means - second_means,
        "largest_gap_ps": float(np.max(np.abs(first_errors - second_errors)) * 1e12),
    }


def read_record(path):
    """(times, errors) from a csv of time_s,error_s rows with a header line."""
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] == 0:
        raise ValueError(f"{path}: expected rows of time_s,error_s")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two phase records cycle by cycle.")
    parser.add_argument("first", help="csv of time_s,error_s")
    parser.add_argument("second", help="csv of time_s,error_s")
    parser.add_argument("--window", type=int, default=WINDOW)
    args = parser.parse_args(argv)
    result = compare(read_record(args.first), read_record(args.second), args.window)
    print(f"first_cycle = {result['cycles'][0]}")
    print(f"last_cycle = {result['cycles'][1]}")
    for name in ("first", "second"):
        earlier, last = result[f"{name}_means_ps"]
        print(f"{name}_window_ps = {earlier:.3f}")
        print(f"{name}_last_window_ps = {last:.3f}")
        print(f"{name}_drift_ps = {result[f'{name}_drift_ps']:.3f}")
    print(f"gap_window_ps = {result['gaps_ps'][0]:.3f}")
    print(f"gap_last_window_ps = {result['gaps_ps'][1]:.3f}")
    print(f"largest_gap_ps = {result['largest_gap_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
