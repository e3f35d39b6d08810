# ----------------------------------------------------------------------------
# test_oscillator.py : ring frequency, gain and band coverage
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import oscillator


def square_wave(freq, duty=0.5, stop=10e-9, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def sine_wave(freq, stop=10e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * freq * time)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------
def test_frequency_of_sine():
    time, wave = sine_wave(3.75e9)
    assert oscillator.frequency(time, wave, 0.35, 1e-9) == pytest.approx(3.75e9, rel=1e-4)


def test_frequency_ignores_duty_cycle():
    for duty in (0.2, 0.5, 0.8):
        time, wave = square_wave(2.0e9, duty=duty)
        assert oscillator.frequency(time, wave, 0.35) == pytest.approx(2.0e9, rel=1e-3)


def test_rising_crossings_are_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert oscillator.rising_crossings(time, wave, 0.25) == pytest.approx([0.25, 2.25])


def test_frequency_skips_start():
    time, wave = square_wave(2.5e9, stop=8e-9)
    early = np.where(time < 2e-9, 0.0, wave)
    assert oscillator.frequency(time, early, 0.35, 2.1e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_needs_cycles():
    time, wave = square_wave(1e9, stop=2.5e-9)
    with pytest.raises(ValueError):
        oscillator.frequency(time, wave, 0.35)


def test_frequency_rejects_garbled_input():
    time, wave = sine_wave(3e9)
    with pytest.raises(ValueError):
        oscillator.frequency(time[::-1], wave, 0.35)
    with pytest.raises(ValueError):
        oscillator.frequency(time, wave[:-5], 0.35)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        oscillator.frequency(time, broken, 0.35)
    with pytest.raises(ValueError):
        oscillator.frequency([], [], 0.35)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------
def test_local_gain_of_linear_current():
    vctrl = np.linspace(0.15, 0.55, 41)
    freq = 2e9 * (vctrl + 1.3)
    middle, gain = oscillator.local_gain(vctrl, freq)
    assert gain == pytest.approx(1.0 / (middle + 1.3), rel=1e-3)
    assert gain[0] == pytest.approx(0.688, abs=0.002)


def test_local_gain_sign():
    vctrl = np.array([0.0, 0.35, 0.7])
    _, gain = oscillator.local_gain(vctrl, [3e9, 2.5e9, 2e9])
    assert np.all(gain < 0)


def test_local_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        oscillator.local_gain([0.35, 0.15], [2e9, 2.1e9])
    with pytest.raises(ValueError):
        oscillator.local_gain([0.15, 0.35], [2e9, 0.0])
    with pytest.raises(ValueError):
        oscillator.local_gain([0.15, 0.35, 0.55], [2e9, 2.1e9])


def test_gain_range_picks_worst_in_both_orders():
    vctrl = [0.0, 0.15, 0.35, 0.55, 0.7]
    gentle = [1.0, 1.1, 1.2, 1.3, 1.4]
    steep = [1.0, 1.1, 1.5, 1.9, 2.2]
    for table in ({0: gentle, 1: steep}, {0: steep, 1: gentle}):
        low, high = oscillator.gain_range(vctrl, table, 0.15, 0.55)
        assert low == pytest.approx(np.log(1.3 / 1.2) / 0.2)
        assert high == pytest.approx(np.log(1.5 / 1.1) / 0.2)


def test_gain_range_window():
    vctrl = [0.0, 0.15, 0.35, 0.55, 0.7]
    table = {0: [1.0, 0.9, 1.0, 1.1, 1.2]}
    low, _ = oscillator.gain_range(vctrl, table, 0.15, 0.55)
    full, _ = oscillator.gain_range(vctrl, table, 0.0, 0.7)
    assert low > 0
    assert full < 0


# ----------------------------------------------------------------------------
# Band coverage
# ----------------------------------------------------------------------------
def test_span_and_overlap_values():
    assert oscillator.span_pct(2.0e9, 2.5e9) == pytest.approx(100 * 0.5 / 2.25)
    assert oscillator.overlap_pct((2.0e9, 2.5e9), (2.4e9, 3.0e9)) == pytest.approx(20.0)
    assert oscillator.overlap_pct((2.0e9, 2.5e9), (2.6e9, 3.0e9)) == pytest.approx(-20.0)


def test_overlap_uses_lower_band_span():
    narrow = oscillator.overlap_pct((2.0e9, 2.2e9), (2.1e9, 3.0e9))
    wide = oscillator.overlap_pct((2.0e9, 3.0e9), (2.9e9, 3.2e9))
    assert narrow == pytest.approx(50.0)
    assert wide == pytest.approx(10.0)


def test_coverage_picks_worst_in_both_orders():
    wide = {0: (2.0e9, 2.6e9), 1: (2.4e9, 3.0e9), 2: (2.9e9, 3.5e9), 3: (3.2e9, 3.9e9)}
    low_first = dict(wide)
    low_first[1] = (2.55e9, 3.0e9)
    low_last = dict(wide)
    low_last[3] = (3.45e9, 3.9e9)
    assert oscillator.coverage(low_first)["overlap_min_pct"] == pytest.approx(100 * 0.05 / 0.6)
    assert oscillator.coverage(low_last)["overlap_min_pct"] == pytest.approx(100 * 0.05 / 0.6)
    narrow_first = dict(wide)
    narrow_first[0] = (2.2e9, 2.6e9)
    narrow_last = dict(wide)
    narrow_last[3] = (3.5e9, 3.9e9)
    assert oscillator.coverage(narrow_first)["span_min_pct"] == pytest.approx(100 * 0.4 / 2.4)
    assert oscillator.coverage(narrow_last)["span_min_pct"] == pytest.approx(100 * 0.4 / 3.7)


def test_coverage_range():
    edges = {0: (1.8e9, 2.3e9), 1: (2.2e9, 2.8e9), 2: (2.7e9, 4.0e9)}
    cover = oscillator.coverage(edges)
    assert cover["fmin"] == pytest.approx(1.8e9)
    assert cover["fmax"] == pytest.approx(4.0e9)


def test_coverage_rejects_bad_tables():
    with pytest.raises(ValueError):
        oscillator.coverage({})
    with pytest.raises(ValueError):
        oscillator.coverage({0: (2e9, 2.5e9), 2: (2.4e9, 3e9)})
    with pytest.raises(ValueError):
        oscillator.coverage({0: (2.5e9, 2.0e9), 1: (2.4e9, 3e9)})
    with pytest.raises(ValueError):
        oscillator.coverage({0: (2e9, float("nan")), 1: (2.4e9, 3e9)})


def test_nearest_band():
    edges = {0: (3.0e9, 3.8e9), 1: (3.5e9, 4.3e9), 2: (4.0e9, 5.0e9)}
    assert oscillator.nearest_band(edges, 3.75e9) == 1
    assert oscillator.nearest_band(edges, 3.1e9) == 0
    assert oscillator.nearest_band(edges, 6.0e9) is None
