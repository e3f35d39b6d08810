# ----------------------------------------------------------------------------
# noise.py : phase noise, loop shaping and integrated jitter
# ----------------------------------------------------------------------------
"""Frequencies in hertz, phases in radians, charges in coulombs.

S_phi is the single-sided phase noise density in rad^2/Hz, and the
single-sideband figure is L = S_phi / 2. The impulse sensitivity function
(ISF) follows Hajimiri and Lee: a charge dq into a node at phase x of the
cycle moves the oscillator's phase by Gamma(x) dq / q_max.
"""

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _array(values, name, positive=False, allow_zero=False):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty finite array")
    if positive and np.any(array < 0 if allow_zero else array <= 0):
        raise ValueError(f"{name} must be {'non-negative' if allow_zero else 'positive'}")
    return array


def _cycle(phase, values, name):
    """Phases within one period, sorted, with their values."""
    phase = _array(phase, "phase")
    values = _array(values, name)
    if phase.ndim != 1 or phase.shape[0] != values.shape[0]:
        raise ValueError(f"phase has {phase.size} points but {name} has {values.shape[0]}")
    if phase.size < 4:
        raise ValueError("a cycle needs at least four phase points")
    if np.any(phase < 0) or np.any(phase >= 2 * np.pi):
        raise ValueError("phases must lie in [0, 2 pi)")
    order = np.argsort(phase)
    phase = phase[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("phases repeat")
    if np.max(np.diff(np.append(phase, phase[0] + 2 * np.pi))) > np.pi / 2:
        raise ValueError("the phase points leave a gap of over a quarter period")
    return phase, values[order]


def _weights(phase):
    """Trapezoid weights of a periodic grid, summing to one."""
    gaps = np.diff(np.append(phase, phase[0] + 2 * np.pi))
    return (gaps + np.roll(gaps, 1)) / (4 * np.pi)


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------
def isf_stats(phase, gamma):
    """Gamma_rms and Gamma_dc of an ISF sampled over one period."""
    phase, gamma = _cycle(phase, gamma, "gamma")
    weights = _weights(phase)
    return float(np.sqrt(np.sum(weights * gamma ** 2))), float(np.sum(weights * gamma))


def periodic_interp(phase, values, at):
    """Linear interpolation over one period, wrapping at 2 pi."""
    phase, values = _cycle(phase, values, "values")
    at = np.mod(_array(at, "at"), 2 * np.pi)
    return np.interp(at, phase, values, period=2 * np.pi)


def kick_response(edges, kicks, charges, node_rises, settle_cycles=2):
    """Phase shift per unit charge of each kick, and the kick's phase.

    edges are the rising crossings of the oscillator output, kicks the times
    of the charge kicks, node_rises the rising crossings of the kicked node.
    Between kicks the edges are fitted with one period, a slow drift and the
    alternation that the divider's first cell leaves, and a kick's phase
    shift is the jump of the fitted intercept. A positive shift brings the
    edges earlier. Returns (phase, shift per coulomb) in kick order.
    """
    edges = _array(edges, "edges")
    kicks = _array(kicks, "kicks")
    charges = _array(charges, "charges")
    node_rises = _array(node_rises, "node rises")
    if kicks.size != charges.size:
        raise ValueError(f"{kicks.size} kicks but {charges.size} charges")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must be strictly increasing")
    if np.any(charges == 0):
        raise ValueError("a kick of zero charge gives no sensitivity")

    index = np.arange(edges.size)
    segment = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        after = np.nonzero(edges > kick)[0]
        keep[after[:settle_cycles]] = False
    counts = np.bincount(segment[keep], minlength=kicks.size + 1)
    if counts.size != kicks.size + 1 or np.any(counts < 2):
        raise ValueError("every interval between kicks needs at least two settled edges")

    # intercept of each segment, common period, drift and alternation
    rows = keep.sum()
    design = np.zeros((rows, kicks.size + 4))
    chosen = np.nonzero(keep)[0]
    design[np.arange(rows), segment[chosen]] = 1.0
    count = index[chosen] - index[chosen].mean()
    design[:, -3] = count
    design[:, -2] = count ** 2
    design[:, -1] = (-1.0) ** index[chosen]
    solution, *_ = np.linalg.lstsq(design, edges[chosen] - edges[0], rcond=None)
    intercepts = solution[:kicks.size + 1]
    period = solution[-3]
    if not period > 0:
        raise ValueError("the fitted period is not positive")
    shifts = -2 * np.pi * np.diff(intercepts) / period

    # phase of each kick from the last rise of the kicked node
    before = np.searchsorted(node_rises, kicks) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first rise of the kicked node")
    phases = np.mod(2 * np.pi * (kicks - node_rises[before]) / period, 2 * np.pi)
    return phases, shifts / charges


# ----------------------------------------------------------------------------
# Oscillator phase noise
# ----------------------------------------------------------------------------
def white_phase_noise(offset, gamma_rms, current_psd, q_max):
    """L(offset) in dBc/Hz of a white current source into one node."""
    offset = _array(offset, "offset", positive=True)
    omega = 2 * np.pi * offset
    return 10 * np.log10(gamma_rms ** 2 * current_psd / (2 * q_max ** 2 * omega ** 2))


def flicker_phase_noise(offset, gamma_dc, flicker_coefficient, q_max):
    """L(offset) in dBc/Hz of a flicker source with S_i = K / f."""
    offset = _array(offset, "offset", positive=True)
    omega = 2 * np.pi * offset
    return 10 * np.log10(gamma_dc ** 2 * flicker_coefficient / offset
                         / (2 * q_max ** 2 * omega ** 2))


def flicker_corner(device_corner, gamma_rms, gamma_dc):
    """Offset at which the 1/f^3 region meets the 1/f^2 region."""
    return device_corner * (gamma_dc / gamma_rms) ** 2


def ring_phase_noise(offset, phase, sensitivity, white, flicker, stages=1):
    """S_phi of cyclostationary sources at bias points across the cycle.

    sensitivity is Gamma / q_max at each phase (rad/C). white (A^2/Hz) and
    flicker (A^2, for S_i = K / f) hold one column per independent source,
    each row a bias point. Every stage is taken as a copy of the one
    measured, with its own independent sources.
    """
    offset = _array(offset, "offset", positive=True)
    order = np.argsort(_array(phase, "phase"))
    phase, sensitivity = _cycle(phase, sensitivity, "sensitivity")
    white = _array(white, "white", positive=True, allow_zero=True)
    flicker = _array(flicker, "flicker", positive=True, allow_zero=True)
    if white.ndim == 1:
        white = white[:, None]
    if flicker.ndim == 1:
        flicker = flicker[:, None]
    if white.shape[0] != phase.size or flicker.shape[0] != phase.size:
        raise ValueError("white and flicker need one row for every phase point")
    white, flicker = white[order], flicker[order]
    weights = _weights(phase)
    white_term = np.sum(weights[:, None] * sensitivity[:, None] ** 2 * white)
    flicker_term = np.sum(np.sum(weights[:, None] * sensitivity[:, None]
                                 * np.sqrt(flicker), axis=0) ** 2)
    omega = 2 * np.pi * offset
    return stages * (white_term + flicker_term / offset) / omega ** 2


def frequency_to_phase(offset, frequency_psd):
    """S_phi from a frequency noise density in Hz^2/Hz."""
    offset = _array(offset, "offset", positive=True)
    return _array(frequency_psd, "frequency psd", positive=True, allow_zero=True) / offset ** 2


def dbc(phase_psd):
    """L in dBc/Hz from single-sided S_phi."""
    return 10 * np.log10(_array(phase_psd, "phase psd", positive=True) / 2)


def from_dbc(level):
    return 2 * 10 ** (_array(level, "level") / 10)


# ----------------------------------------------------------------------------
# Source densities
# ----------------------------------------------------------------------------
def resistor_psd(resistance, temp_c):
    """Thermal voltage density 4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def gated_psd(white, flicker, duty):
    """Density of a current that flows for a fraction duty of every period.

    The white part scales with the duty. Slow flicker charge follows the
    mean of the window, so it scales with the duty squared.
    """
    if not 0 < duty <= 1:
        raise ValueError("duty must lie in (0, 1]")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def edge_jitter_psd(sigma, rate):
    """White S_phi, in the edge clock's radians, of sampled edge jitter."""
    if not sigma >= 0 or not rate > 0:
        raise ValueError("sigma must be non-negative and rate positive")
    return 2 * (2 * np.pi * rate * sigma) ** 2 / rate


def node_jitter(temp_c, capacitance, slew):
    """kT/C noise on a switching node read through its slew rate, seconds rms."""
    capacitance = _array(capacitance, "capacitance", positive=True)
    slew = _array(slew, "slew", positive=True)
    return float(np.sqrt(np.sum(BOLTZMANN * (temp_c + KELVIN) / capacitance / slew ** 2)))


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
def reference_transfer(freq, icp, filt, kvco, ratio, delay=loop.REF_PERIOD / 2):
    """Output phase over detector input phase: N H, low-pass."""
    return ratio * loop.closed_loop(freq, icp, filt, kvco, ratio, delay)


def pump_transfer(freq, icp, filt, kvco, ratio, delay=loop.REF_PERIOD / 2):
    """Output phase over pump noise current (rad/A), low-pass."""
    return 2 * np.pi / icp * reference_transfer(freq, icp, filt, kvco, ratio, delay)


def oscillator_transfer(freq, icp, filt, kvco, ratio, delay=loop.REF_PERIOD / 2):
    """Output phase over free-running oscillator phase: 1 / (1 + G), high-pass."""
    return 1 / (1 + loop.open_loop(freq, icp, filt, kvco, ratio, delay))


def control_transfer(freq, icp, filt, kvco, ratio, delay=loop.REF_PERIOD / 2):
    """Output phase over a voltage in series with the oscillator's input (rad/V)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 2 * np.pi * kvco / s * oscillator_transfer(freq, icp, filt, kvco, ratio, delay)


def resistor_transfer(freq, icp, filt, kvco, ratio, delay=loop.REF_PERIOD / 2):
    """Output phase over the filter resistor's noise voltage (rad/V), band-pass.

    The pump is a current source, so the noise divides between C2 and the
    series branch of R and C1.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    across_c2 = (1 / (s * filt.c2)) / (1 / (s * filt.c2) + filt.r + 1 / (s * filt.c1))
    return across_c2 * control_transfer(freq, icp, filt, kvco, ratio, delay)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def integrated_phase(freq, phase_psd, low, high):
    """Phase variance in rad^2 from low to high, log-log interpolated."""
    freq = _array(freq, "freq", positive=True)
    psd = _array(phase_psd, "phase psd", positive=True, allow_zero=True)
    if freq.ndim != 1 or psd.shape != freq.shape:
        raise ValueError("freq and phase psd must be 1-D arrays of one length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not strictly increasing")
    if not 0 < low < high or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4000)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, floor))))
    return float(np.trapezoid(values, grid))


def rms_jitter(freq, phase_psd, carrier, low, high):
    """Integrated rms jitter in seconds of a carrier's phase noise."""
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    return np.sqrt(integrated_phase(freq, phase_psd, low, high)) / (2 * np.pi * carrier)
