# ----------------------------------------------------------------------------
# spur.py : reference spur from the control-voltage ripple
# ----------------------------------------------------------------------------
"""Tone amplitude of a sampled ripple, and the narrowband FM sideband."""

import numpy as np

from model.measure import _scalar, _waveform

SAMPLES_PER_CYCLE = 4000


def tone_amplitude(time, wave, frequency, start, cycles, samples=SAMPLES_PER_CYCLE):
    """Peak amplitude of the component of wave at `frequency`.

    The window runs over a whole number of cycles from start. The wave is
    taken as linear between its samples and resampled evenly. The line
    through its values at the window's ends is removed first, so a steady
    drift over the window adds nothing. A least-squares line would take
    part of the tone with it.
    """
    time, wave = _waveform(time, wave, "wave")
    frequency = _scalar(frequency, "frequency", positive=True)
    start = _scalar(start, "start")
    if int(cycles) != cycles or cycles < 1 or int(samples) != samples or samples < 8:
        raise ValueError("cycles and samples must be positive whole numbers")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"({time[0]:g} to {time[-1]:g} s)")

    count = int(cycles) * int(samples)
    grid = start + np.arange(count) / (frequency * samples)
    values = np.interp(grid, time, wave)
    values = values - (grid - start) * (np.interp(stop, time, wave) - values[0]) / (stop - start)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.sum(values * phasor)) / count)


def spur_dbc(kvco, amplitude, f_ref):
    """Sideband of narrowband FM, 20 log10(Kvco A / (2 f_ref)), in dBc.

    kvco in Hz/V, amplitude the peak ripple in V at f_ref, f_ref in Hz.
    """
    kvco = _scalar(kvco, "kvco", positive=True)
    amplitude = _scalar(amplitude, "amplitude", positive=True)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    return float(20 * np.log10(kvco * amplitude / (2 * f_ref)))


def drift_per_cycle(values):
    """Slope of samples taken once a cycle, in their unit per cycle."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError("need at least three samples, one a cycle")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples hold NaN or inf")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])
