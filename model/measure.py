# ----------------------------------------------------------------------------
# measure.py : closed-loop edge, phase and power measurements
# ----------------------------------------------------------------------------
"""Times and phase errors are in seconds, currents in amps, power in watts.

A phase error is t_div - t_ref, so it is positive when the divided clock
lags the reference and the detector answers with an up pulse.
"""

import numpy as np
from scipy.optimize import curve_fit

REF_PERIOD  = 4e-9      # 250 MHz reference
LOCK_WINDOW = 25e-12    # lock window on the phase error
MIN_FIT     = 8         # fewest points for a decay fit

# Fit bounds on the normalised record
EXP_LOWER   = (-100, -20, -10)
EXP_UPPER   = (100, 1e4, 10)
RING_LOWER  = (-100, -100, -20, 0, -10)
RING_UPPER  = (100, 100, 1e4, 1e4, 10)


# -- Input checks ------------------------------------------------------------

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _scalar(value, name, positive=False):
    number = float(value)
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number")
    return number


def _waveform(time, wave, name):
    time = _increasing(time, "time")
    wave = _vector(wave, name)
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples but {name} has {wave.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return time, wave


# -- Edges and phase ---------------------------------------------------------

def edge_times(time, wave, level, direction="rise"):
    """Times at which wave crosses level, interpolated between samples.

    A sample exactly at level counts as high, so rising and falling
    crossings always alternate.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"unknown direction {direction!r}")
    time, wave = _waveform(time, wave, "wave")
    level = _scalar(level, "level")

    high = wave >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def phase_errors(ref_edges, div_edges, period=REF_PERIOD):
    """Pair each reference edge with the nearest divided edge.

    Returns the reference times that found a partner closer than half a
    period, and the errors t_div - t_ref at those times.
    """
    ref = _increasing(ref_edges, "ref_edges")
    div = _increasing(div_edges, "div_edges")
    period = _scalar(period, "period", positive=True)

    index = np.searchsorted(div, ref)
    late = div[np.minimum(index, div.size - 1)] - ref
    early = div[np.maximum(index - 1, 0)] - ref
    errors = np.where(np.abs(early) <= np.abs(late), early, late)

    paired = np.abs(errors) < period / 2
    if not np.any(paired):
        raise ValueError("no divided edge lies within half a period of a reference edge")
    return ref[paired], errors[paired]


# -- Lock and static phase error ---------------------------------------------

def locked_cycles(errors, window=LOCK_WINDOW):
    """Number of final consecutive cycles with |error| <= window."""
    errors = _vector(errors, "errors")
    window = _scalar(window, "window", positive=True)
    outside = np.flatnonzero(np.abs(errors) > window)
    if outside.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - outside[-1])


def static_phase_error(errors, last=32):
    """Magnitude of the mean of the last `last` errors."""
    errors = _vector(errors, "errors")
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, not {last}")
    last = int(last)
    if errors.size < last:
        raise ValueError(f"need {last} errors, got {errors.size}")
    return float(abs(np.mean(errors[-last:])))


def static_phase_drift(errors, last=32):
    """Magnitude of the change between the means of the last two runs of `last` errors."""
    errors = _vector(errors, "errors")
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, not {last}")
    last = int(last)
    if errors.size < 2 * last:
        raise ValueError(f"need {2 * last} errors, got {errors.size}")
    return float(abs(np.mean(errors[-last:]) - np.mean(errors[-2 * last:-last])))


# -- Settling ----------------------------------------------------------------

def _exponential(x, amplitude, rate, offset):
    return amplitude * np.exp(-rate * x) + offset


def _ringing(x, cosine, sine, rate, omega, offset):
    return np.exp(-rate * x) * (cosine * np.cos(omega * x) + sine * np.sin(omega * x)) + offset


def _swing_crossings(x, y):
    # Sign changes of y that swing past a tenth of its peak, so edge jitter
    # on a settled tail does not read as ringing.
    big = np.abs(y) > 0.1 * np.max(np.abs(y))
    signs = np.sign(y[big])
    return x[big][1:][signs[1:] != signs[:-1]]


def _ringing_guess(x, y, omega):
    # The model is linear in P, Q and c, so a coarse grid of rate and
    # frequency with a linear solve at each point gives a safe start.
    best = None
    for rate in (-2, 0, 1, 2, 4, 8, 16, 32):
        for trial in omega * np.geomspace(0.25, 4, 17):
            envelope = np.exp(-rate * x)
            basis = np.column_stack((envelope * np.cos(trial * x),
                                     envelope * np.sin(trial * x), np.ones_like(x)))
            (cosine, sine, offset), *_ = np.linalg.lstsq(basis, y, rcond=None)
            residual = np.sum((basis @ (cosine, sine, offset) - y) ** 2)
            if best is None or residual < best[0]:
                best = (residual, [cosine, sine, rate, trial, offset])
    return best[1]


def _fit(model, x, y, guess, lower, upper):
    guess = np.clip(guess, lower, upper)
    try:
        values, _ = curve_fit(model, x, y, p0=guess, bounds=(lower, upper),
                              maxfev=1000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"decay fit failed: {error}") from error
    residual = float(np.sum((model(x, *values) - y) ** 2))
    if not np.isfinite(residual):
        raise ValueError("decay fit failed: residual is not finite")
    return values, residual


def decay_constant(cycle_times, errors, start):
    """Time constant of the errors at cycle_times >= start.

    The fitted model is A exp(-(t - start)/tau) + c. When the errors swing
    through their final value, the ringing model
    exp(-(t - start)/tau) (P cos w(t - start) + Q sin w(t - start)) + c
    is fitted as well and the one with the smaller residual is kept, so tau
    is then the time constant of the envelope. Returns inf when the fitted
    error grows, holds, or decays more slowly than the span of the fitted
    points.
    """
    times = _increasing(cycle_times, "cycle_times")
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} cycle times but {errors.size} errors")
    start = _scalar(start, "start")

    # Normalised record
    keep = times >= start
    if np.count_nonzero(keep) < MIN_FIT:
        raise ValueError(f"fewer than {MIN_FIT} errors after start")
    span = times[keep][-1] - start
    x = (times[keep] - start) / span
    tail = errors[keep][-max(2, x.size // 4):].mean()
    y = errors[keep] - tail
    scale = np.max(np.abs(y))
    if scale == 0:
        return np.inf
    y = y / scale

    # Monotonic fit
    reached = np.flatnonzero(np.abs(y) < np.abs(y[0]) / np.e)
    guess = 1 / max(x[reached[0]], x[1]) if reached.size else 1.0
    values, residual = _fit(_exponential, x, y, [y[0], guess, 0.0],
                            EXP_LOWER, EXP_UPPER)
    rate = values[1]

    # Ringing fit
    crossings = _swing_crossings(x, y)
    if crossings.size:
        if crossings.size > 1:
            omega = np.pi * (crossings.size - 1) / (crossings[-1] - crossings[0])
        else:
            omega = np.pi / (2 * crossings[0])
        try:
            values, ring_residual = _fit(_ringing, x, y, _ringing_guess(x, y, omega),
                                         RING_LOWER, RING_UPPER)
        except ValueError:
            ring_residual = np.inf
        if ring_residual < residual:
            rate = values[2]

    if rate < 1:
        return np.inf
    return float(span / rate)


def edge_count(time, wave, level, start, stop):
    """Crossings of level, rising and falling, from start to stop.

    The record must reach stop, so a run cut short fails rather than
    reading as a quiet output.
    """
    time, wave = _waveform(time, wave, "wave")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not time[0] <= start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or starts before the data")
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the record ends at {time[-1]:g} s, before {stop:g} s")
    edges = np.concatenate((edge_times(time, wave, level, "rise"),
                            edge_times(time, wave, level, "fall")))
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


# -- Power -------------------------------------------------------------------

def supply_power(time, current, vdd, t_start, t_stop):
    """Mean power delivered by a supply source over [t_start, t_stop].

    current is the source's branch current as ngspice reports it, negative
    while the source delivers power. vdd is a number or a waveform on the
    same time points.
    """
    time, current = _waveform(time, current, "current")
    if np.ndim(vdd) == 0:
        vdd = np.full(time.size, _scalar(vdd, "vdd", positive=True))
    else:
        vdd = _vector(vdd, "vdd")
        if vdd.size != time.size:
            raise ValueError(f"time has {time.size} samples but vdd has {vdd.size}")
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(
            f"window {t_start:g} to {t_stop:g} s is empty or outside "
            f"the data ({time[0]:g} to {time[-1]:g} s)")

    # Window with interpolated ends
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    power = -np.interp(points, time, vdd) * np.interp(points, time, current)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2
    mean = float(energy / (t_stop - t_start))
    if mean < 0:
        raise ValueError(
            f"mean delivered power is negative ({mean:g} W), so the probe "
            "or its sign is wrong")
    return mean


# -- Transistor runs started in lock -----------------------------------------

def count_errors(div_edges, ring_edges, ratio, start, expected):
    """Divided periods from start that do not hold exactly `ratio` ring periods.

    The first `expected` divided periods that begin at or after start are
    checked. A period missing from the record counts as an error, so a run
    cut short fails.
    """
    div = _increasing(div_edges, "div_edges")
    ring = _increasing(ring_edges, "ring_edges")
    start = _scalar(start, "start")
    if int(ratio) != ratio or ratio < 1 or int(expected) != expected or expected < 1:
        raise ValueError("ratio and expected must be positive whole numbers")
    div = div[div >= start]
    errors = 0
    for index in range(int(expected)):
        if index + 1 >= div.size:
            errors += 1
            continue
        inside = np.count_nonzero((ring >= div[index]) & (ring < div[index + 1]))
        errors += int(inside != ratio)
    return errors


def sign_errors(early_errors, late_errors, early_vctrl, late_vctrl):
    """Failed checks of the early and late runs started in lock.

    The early run (reference ahead, positive error) must end with the higher
    control voltage, and the gap between the runs' phase errors must shrink
    from its first cycle to its last. The runs must give the same number of
    cycles.
    """
    early = _vector(early_errors, "early_errors")
    late = _vector(late_errors, "late_errors")
    if early.size != late.size or early.size < 2:
        raise ValueError("the runs need the same number of cycles, at least 2")
    if not early[0] > late[0]:
        raise ValueError("the early run does not start with the larger error")
    gap = early - late
    failed = int(not _scalar(early_vctrl, "early_vctrl") > _scalar(late_vctrl, "late_vctrl"))
    failed += int(not abs(gap[-1]) < abs(gap[0]))
    return failed


def transition_time(time, wave, low, high, direction="rise"):
    """Median time a wave takes to cross from low to high (or back)."""
    time, wave = _waveform(time, wave, "wave")
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not low < high:
        raise ValueError("low must lie under high")
    if direction == "rise":
        starts = edge_times(time, wave, low, "rise")
        ends = edge_times(time, wave, high, "rise")
    else:
        starts = edge_times(time, wave, high, "fall")
        ends = edge_times(time, wave, low, "fall")
    durations = []
    for begin in starts:
        after = ends[ends > begin]
        if after.size:
            durations.append(after[0] - begin)
    if not durations:
        raise ValueError(f"no complete {direction} transition")
    return float(np.median(durations))


# -- Output gate -------------------------------------------------------------

def crossing_phases(rises, falls):
    """Complete high and low phases of a clock from its crossings.

    Returns (starts, widths, highs), one entry a phase, in time order. The
    crossings must alternate, so a lost or doubled edge fails.
    """
    rises = _increasing(rises, "rises")
    falls = _increasing(falls, "falls")
    times = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0):
        raise ValueError("a rising and a falling crossing coincide")
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    if times.size < 2:
        raise ValueError("no complete phase")
    return times[:-1], np.diff(times), kinds[:-1]


def phases(time, wave, level):
    """Start, length and level of every complete phase of wave, in time order.

    A phase runs from one crossing of level to the next; the stretch before
    the first crossing and after the last is not complete and is left out.
    high is True for a phase that begins with a rising crossing.
    """
    return crossing_phases(edge_times(time, wave, level, "rise"),
                           edge_times(time, wave, level, "fall"))


def runt_pulses(lengths, reference, fraction=0.9):
    """Phases in lengths shorter than fraction of the shortest in reference.

    reference holds the phases of the ungated ring in the same run, and
    lengths those of the gated output.
    """
    lengths = _vector(lengths, "lengths")
    reference = _vector(reference, "reference")
    fraction = _scalar(fraction, "fraction", positive=True)
    if np.any(lengths <= 0) or np.any(reference <= 0):
        raise ValueError("a phase length must be positive")
    return int(np.count_nonzero(lengths < fraction * reference.min()))


def gate_delays(source_edges, gated_edges):
    """Delay of each gated edge after the latest source edge before it."""
    source = _increasing(source_edges, "source_edges")
    gated = _increasing(gated_edges, "gated_edges")
    index = np.searchsorted(source, gated, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a gated edge comes before every source edge")
    return gated - source[index]
