# ----------------------------------------------------------------------------
# test_cycles.py : phase records compared cycle by cycle
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import cycles

PS = 1e-12
PERIOD = 4e-9


def record(start, errors):
    errors = np.asarray(errors, dtype=float)
    return start + PERIOD * np.arange(errors.size), errors


# -- counts and pairing ------------------------------------------------------

def test_counts_from_first_edge_with_jitter():
    times = 2e-9 + PERIOD * np.array([0, 1, 2, 5]) + np.array([0, 30, -40, 10]) * PS
    assert list(cycles.counts(times, PERIOD)) == [0, 1, 2, 5]


def test_counts_off_grid_fails():
    with pytest.raises(ValueError):
        cycles.counts([0, PERIOD, 2.4 * PERIOD], PERIOD)


def test_counts_unordered_fails():
    with pytest.raises(ValueError):
        cycles.counts([0, 2 * PERIOD, PERIOD], PERIOD)


def test_paired_by_count_not_time():
    first = record(13e-9, [1, 2, 3, 4])
    second = (2e-9 + PERIOD * np.array([0, 1, 3]), np.array([10.0, 20, 40]))
    index, a, b = cycles.paired(first, second, PERIOD)
    assert list(index) == [0, 1, 3]
    assert list(a) == [1, 2, 4]
    assert list(b) == [10, 20, 40]


def test_paired_length_mismatch_fails():
    with pytest.raises(ValueError):
        cycles.paired((np.arange(3) * PERIOD, np.zeros(2)), record(0, [0, 0, 0]), PERIOD)


# -- windows and drift -------------------------------------------------------

def test_window_means_earliest_first():
    errors = np.concatenate([np.full(5, 9.0), np.full(4, -1.0), np.full(4, 3.0)])
    assert list(cycles.window_means(errors, 4, 2)) == [-1.0, 3.0]


def test_drift_sign_both_orders():
    rising = np.concatenate([np.full(32, -6.0), np.full(32, -4.0)]) * PS
    falling = rising[::-1]
    assert cycles.drift(rising) == pytest.approx(2 * PS)
    assert cycles.drift(falling) == pytest.approx(-2 * PS)


def test_window_too_long_fails():
    with pytest.raises(ValueError):
        cycles.window_means(np.zeros(63), 32, 2)


def test_window_garbled_fails():
    with pytest.raises(ValueError):
        cycles.window_means([0.0, np.nan, 1.0], 1, 2)
    with pytest.raises(ValueError):
        cycles.window_means(np.zeros(8), 2.5, 2)


# -- comparison --------------------------------------------------------------

def test_compare_over_shared_cycles():
    # the second record runs four cycles longer, and a ramp in it tells the
    # shared windows from its own last ones
    first = record(13e-9, np.full(70, -5.0) * PS)
    second = record(2e-9, np.arange(74) * -0.1 * PS)
    result = cycles.compare(first, second, window=32, period=PERIOD)
    assert result["cycles"] == (6, 69)
    assert result["second_means_ps"] == pytest.approx([-2.15, -5.35])
    assert result["gaps_ps"] == pytest.approx([-2.85, 0.35])
    assert result["second_drift_ps"] == pytest.approx(-3.2)
    assert result["largest_gap_ps"] == pytest.approx(5.0)


def test_read_record_garbled(tmp_path):
    path = tmp_path / "phase.csv"
    path.write_text("# time_s,error_s\n1e-9,2e-12,3\n")
    with pytest.raises(ValueError):
        cycles.read_record(path)
    with pytest.raises(OSError):
        cycles.read_record(tmp_path / "missing.csv")


# -- settling ----------------------------------------------------------------

def test_settled_from_a_decay_of_known_length():
    # For A exp(-k/tau) the drift at cycle k is A G (exp(w/tau) - 1) exp(-k/tau) / w,
    # with G the window's sum of exp(i/tau), so it falls under the tolerance at k0.
    amplitude, tau, window, tolerance = 100.0, 50.0, 32, 0.125
    growth = np.sum(np.exp(np.arange(window) / tau))
    k0 = tau * np.log(amplitude * growth * np.expm1(window / tau) / window / tolerance)
    times, errors = record(10e-9, amplitude * np.exp(-np.arange(600) / tau) * PS)
    settled = cycles.settled_from(times, errors, tolerance * PS, window)
    assert settled == pytest.approx(10e-9 + np.ceil(k0) * PERIOD)


def test_settled_from_holds_to_the_end():
    # settled, then a step of 1 ps that the last windows still see
    errors = np.zeros(300)
    errors[260:] = 1.0
    times, errors = record(0.0, errors * PS)
    assert cycles.settled_from(times, errors, 0.125 * PS, 32) is None
    settled = cycles.settled_from(times[:250], errors[:250], 0.125 * PS, 32)
    assert settled == pytest.approx(63 * PERIOD)


def test_settled_from_fails_on_garbled_records():
    times, errors = record(0.0, np.zeros(100))
    with pytest.raises(ValueError):
        cycles.settled_from(times[:-1], errors, 0.1 * PS)
    with pytest.raises(ValueError):
        cycles.settled_from(times[:63], errors[:63], 0.1 * PS)
    with pytest.raises(ValueError):
        cycles.settled_from(times, np.where(np.arange(100) == 50, np.nan, 0.0), 0.1 * PS)
    with pytest.raises(ValueError):
        cycles.settled_from(times[::-1], errors, 0.1 * PS)
    with pytest.raises(ValueError):
        cycles.settled_from(times, errors, -0.1 * PS)
