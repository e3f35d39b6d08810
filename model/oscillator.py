# ----------------------------------------------------------------------------
# oscillator.py : ring frequency, gain and band coverage
# ----------------------------------------------------------------------------
"""Frequencies are in hertz, control voltages in volts, gains in 1/V.

A band table maps each band code to the frequencies measured at a common
list of control voltages.
"""

import numpy as np

from model.measure import _increasing, _vector, edge_times

MIN_CYCLES = 3          # fewest whole periods for a frequency


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _positive(values, name):
    array = _vector(values, name)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    return array


def _band_codes(table):
    if not table:
        raise ValueError("the band table is empty")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"band codes are not consecutive: {codes}")
    return codes


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def rising_crossings(time, wave, level):
    """Interpolated times at which wave rises through level."""
    return edge_times(time, wave, level, "rise")


def frequency(time, wave, level, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = rising_crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise ValueError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------
def local_gain(vctrl, freq):
    """Kvco/f between neighbouring points, as d(ln f)/dV at the midpoints.

    Returns the midpoints and the gains.
    """
    vctrl = _increasing(vctrl, "vctrl")
    freq = _positive(freq, "freq")
    if vctrl.size != freq.size or vctrl.size < 2:
        raise ValueError("vctrl and freq need the same length, at least 2")
    gain = np.diff(np.log(freq)) / np.diff(vctrl)
    return 0.5 * (vctrl[1:] + vctrl[:-1]), gain


def gain_range(vctrl, table, low, high):
    """Least and greatest local Kvco/f over every band, within [low, high]."""
    vctrl = _increasing(vctrl, "vctrl")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two control points in {low} to {high} V")
    gains = []
    for code in _band_codes(table):
        _, gain = local_gain(vctrl[inside], np.asarray(table[code], dtype=float)[inside])
        gains.append(gain)
    gains = np.concatenate(gains)
    return float(gains.min()), float(gains.max())


# ----------------------------------------------------------------------------
# Band coverage
# ----------------------------------------------------------------------------
def span_pct(f_low, f_high):
    """Span of a band as a share of its centre frequency."""
    f_low, f_high = _positive([f_low, f_high], "band edges")
    if f_high <= f_low:
        raise ValueError("a band's upper edge must exceed its lower edge")
    return 100.0 * (f_high - f_low) / (0.5 * (f_high + f_low))


def overlap_pct(lower, upper):
    """Overlap of two bands as a share of the lower band's span.

    Each band is a (f_low, f_high) pair. A gap gives a negative result.
    """
    lower = _positive(lower, "lower band")
    upper = _positive(upper, "upper band")
    if lower.size != 2 or upper.size != 2:
        raise ValueError("a band is a pair of frequencies")
    if lower[1] <= lower[0]:
        raise ValueError("the lower band's upper edge must exceed its lower edge")
    return 100.0 * (lower[1] - upper[0]) / (lower[1] - lower[0])


def coverage(edges):
    """Figures of a band table given as {code: (f_low, f_high)}.

    Returns fmin, fmax, the least span and the least overlap of adjacent
    codes, each band's span and each adjacent pair's overlap.
    """
    codes = _band_codes(edges)
    if len(codes) < 2:
        raise ValueError("coverage needs at least two bands")
    spans = {code: span_pct(*edges[code]) for code in codes}
    overlaps = {code: overlap_pct(edges[code], edges[code + 1]) for code in codes[:-1]}
    return {
        "fmin": float(edges[codes[0]][0]),
        "fmax": float(edges[codes[-1]][1]),
        "span_min_pct": min(spans.values()),
        "overlap_min_pct": min(overlaps.values()),
        "spans": spans,
        "overlaps": overlaps,
    }


def nearest_band(edges, target):
    """Code whose span holds target nearest its centre, or None."""
    best, distance = None, None
    for code in _band_codes(edges):
        f_low, f_high = edges[code]
        if f_low <= target <= f_high:
            offset = abs(target - 0.5 * (f_low + f_high)) / (f_high - f_low)
            if distance is None or offset < distance:
                best, distance = code, offset
    return best
