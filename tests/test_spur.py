# ----------------------------------------------------------------------------
# test_spur.py : known-answer tests of the reference spur
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import spur

F_REF = 250e6
T = 1 / F_REF
KVCO = 2e9


def ripple(amplitude, cycles=8, drift=0.0, phase=0.3, step=T / 997):
    time = np.arange(0, cycles * T + step, step)
    wave = 0.31 + drift * time / T + amplitude * np.sin(2 * np.pi * F_REF * time + phase)
    return time, wave


# -- tone_amplitude ----------------------------------------------------------

@pytest.mark.parametrize("amplitude", [50e-6, 1e-3])
def test_amplitude_of_a_sine(amplitude):
    time, wave = ripple(amplitude)
    assert spur.tone_amplitude(time, wave, F_REF, 0.0, 8) == pytest.approx(amplitude, rel=1e-3)


def test_drift_is_removed():
    time, wave = ripple(100e-6, drift=20e-6)
    assert spur.tone_amplitude(time, wave, F_REF, 0.0, 8) == pytest.approx(100e-6, rel=1e-3)


def test_harmonic_is_not_counted():
    time = np.linspace(0, 8 * T, 20001)
    wave = 0.3 + 1e-3 * np.sin(4 * np.pi * F_REF * time)
    assert spur.tone_amplitude(time, wave, F_REF, 0.0, 8) < 1e-8


def test_amplitude_of_a_pulse_train():
    # A rectangular pulse of height h and width w once a period holds
    # 2 h sin(pi w / T) / pi at the fundamental.
    height, width, rise = 2e-3, 0.1 * T, 1e-16
    time = (np.arange(9)[:, None] * T + [0, rise, width, width + rise]).ravel()
    wave = np.tile([0.0, height, height, 0.0], 9)
    expected = 2 * height * np.sin(np.pi * width / T) / np.pi
    assert spur.tone_amplitude(time, wave, F_REF, 0.0, 8, samples=20000) == \
        pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("time, wave, start, cycles", [
    (np.linspace(0, 8 * T, 100), np.full(100, np.nan), 0.0, 8),
    (np.linspace(0, 8 * T, 100)[::-1], np.zeros(100), 0.0, 8),
    (np.linspace(0, 8 * T, 100), np.zeros(99), 0.0, 8),
    (np.linspace(0, 8 * T, 100), np.zeros(100), 0.0, 9),
    (np.linspace(0, 8 * T, 100), np.zeros(100), -T, 4),
    (np.linspace(0, 8 * T, 100), np.zeros(100), 0.0, 2.5),
    (np.linspace(0, 8 * T, 100), np.zeros(100), 0.0, 0),
])
def test_amplitude_rejects_bad_input(time, wave, start, cycles):
    with pytest.raises(ValueError):
        spur.tone_amplitude(time, wave, F_REF, start, cycles)


# -- spur_dbc ----------------------------------------------------------------

def test_spur_known_value():
    # beta = 2e9 * 100e-6 / 250e6 = 0.8e-3, sideband beta / 2 = 0.4e-3
    assert spur.spur_dbc(KVCO, 100e-6, F_REF) == pytest.approx(-67.959, abs=1e-3)


def test_spur_from_a_sine_ripple():
    time, wave = ripple(100e-6)
    amplitude = spur.tone_amplitude(time, wave, F_REF, 0.0, 8)
    assert spur.spur_dbc(KVCO, amplitude, F_REF) == pytest.approx(-67.959, abs=0.01)


@pytest.mark.parametrize("low, high", [(100e-6, 200e-6), (200e-6, 100e-6)])
def test_spur_doubling_the_amplitude_adds_6_db(low, high):
    gap = spur.spur_dbc(KVCO, high, F_REF) - spur.spur_dbc(KVCO, low, F_REF)
    assert gap == pytest.approx(np.sign(high - low) * 6.0206, abs=1e-3)


def test_spur_doubling_the_gain_adds_6_db():
    gap = spur.spur_dbc(2 * KVCO, 100e-6, F_REF) - spur.spur_dbc(KVCO, 100e-6, F_REF)
    assert gap == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude, f_ref", [
    (0.0, 1e-4, F_REF), (-KVCO, 1e-4, F_REF), (KVCO, 0.0, F_REF), (KVCO, np.nan, F_REF),
    (KVCO, 1e-4, 0.0), (np.inf, 1e-4, F_REF), ("fast", 1e-4, F_REF),
])
def test_spur_rejects_bad_input(kvco, amplitude, f_ref):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, amplitude, f_ref)


# -- drift_per_cycle ---------------------------------------------------------

@pytest.mark.parametrize("slope", [3e-6, -3e-6])
def test_drift_sign_and_size(slope):
    values = 0.3 + slope * np.arange(10)
    assert spur.drift_per_cycle(values) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("values", [[0.3, 0.3], [0.3, np.nan, 0.3], [[0.3, 0.3, 0.3]]])
def test_drift_rejects_bad_input(values):
    with pytest.raises(ValueError):
        spur.drift_per_cycle(values)
