# ----------------------------------------------------------------------------
# test_measure.py : known-answer tests of the loop measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import measure
from model.measure import (decay_constant, edge_times, locked_cycles,
                           phase_errors, static_phase_drift, static_phase_error,
                           supply_power)

PS = 1e-12
NS = 1e-9


def clock(edges, stop, width=2 * NS, rise=20 * PS, step=5 * PS, vdd=0.7):
    """Trapezoidal clock with 50% crossings at the given rising edges."""
    time = np.arange(0, stop, step)
    corners = []
    for edge in edges:
        corners += [(edge - rise / 2, 0), (edge + rise / 2, vdd),
                    (edge + width - rise / 2, vdd), (edge + width + rise / 2, 0)]
    times, values = zip(*corners)
    return time, np.interp(time, times, values, left=0, right=0)


# -- edge_times --------------------------------------------------------------

def test_edges_of_sine():
    period = 1 * NS
    time = np.linspace(0, 3 * period, 3001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / period)
    rises = edge_times(time, wave, 0.525, "rise")
    falls = edge_times(time, wave, 0.525, "fall")
    cycles = np.arange(3) * period
    assert rises == pytest.approx(cycles + period / 12, abs=0.1 * PS)
    assert falls == pytest.approx(cycles + 5 * period / 12, abs=0.1 * PS)


def test_edges_of_triangle_between_samples():
    time = np.array([0.0, 0.3, 1.1, 1.6, 2.0]) * NS
    wave = np.interp(time, [0, 1 * NS, 2 * NS], [0.0, 1.0, 0.0])
    assert edge_times(time, wave, 0.25) == pytest.approx([0.25 * NS], abs=1e-6 * PS)
    assert edge_times(time, wave, 0.25, "fall") == pytest.approx([1.75 * NS], abs=1e-6 * PS)


def test_edges_sample_on_level_counts_once():
    time = np.arange(6.0)
    wave = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])
    assert list(edge_times(time, wave, 0.5, "rise")) == [1.0, 5.0]
    assert list(edge_times(time, wave, 0.5, "fall")) == [3.0]


def test_edges_none():
    time = np.arange(4.0)
    assert edge_times(time, np.zeros(4), 0.5).size == 0


@pytest.mark.parametrize("time, wave, direction", [
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0], "rise"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_edges_reject_bad_input(time, wave, direction):
    with pytest.raises(ValueError):
        edge_times(time, wave, 0.5, direction)


# -- phase_errors ------------------------------------------------------------

@pytest.mark.parametrize("offset", [37 * PS, -37 * PS])
def test_phase_offset_sign(offset):
    ref = 1 * NS + 4 * NS * np.arange(20)
    cycles, errors = phase_errors(ref, ref + offset)
    assert cycles == pytest.approx(ref, rel=0, abs=1e-6 * PS)
    assert errors == pytest.approx(np.full(20, offset), rel=0, abs=1e-6 * PS)


@pytest.mark.parametrize("offset", [37 * PS, -37 * PS])
def test_phase_from_waveforms(offset):
    ref_edges = 2 * NS + 4 * NS * np.arange(10)
    time, ref = clock(ref_edges, 44 * NS)
    _, div = clock(ref_edges + offset, 44 * NS)
    _, errors = phase_errors(edge_times(time, ref, 0.35), edge_times(time, div, 0.35))
    assert errors == pytest.approx(np.full(10, offset), rel=0, abs=0.01 * PS)


@pytest.mark.parametrize("neighbours, expected", [
    ((-10 * PS, 30 * PS), -10 * PS),
    ((-30 * PS, 10 * PS), 10 * PS),
])
def test_phase_nearest_edge(neighbours, expected):
    ref = np.array([4 * NS])
    _, errors = phase_errors(ref, ref + np.array(neighbours))
    assert errors == pytest.approx([expected], rel=0, abs=1e-6 * PS)


def test_phase_skips_unpaired_edges():
    ref = 4 * NS * np.arange(1, 6)
    div = np.array([ref[0] + 50 * PS, ref[2] + 2.5 * NS, ref[3] - 80 * PS])
    cycles, errors = phase_errors(ref, div)
    assert cycles == pytest.approx([ref[0], ref[3]], rel=0, abs=1e-6 * PS)
    assert errors == pytest.approx([50 * PS, -80 * PS], rel=0, abs=1e-6 * PS)


@pytest.mark.parametrize("ref, div", [
    ([], [1e-9]),
    ([1e-9], []),
    ([4e-9, 8e-9], [12e-9, 16e-9]),
    ([8e-9, 4e-9], [4e-9, 8e-9]),
    ([4e-9, 8e-9], [8e-9, 4e-9]),
    ([4e-9, np.nan], [4e-9, 8e-9]),
])
def test_phase_rejects_bad_input(ref, div):
    with pytest.raises(ValueError):
        phase_errors(ref, div)


# -- locked_cycles -----------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [
    ([90, -30, 5, -25, 20], 3),
    ([20, -25, 5, -30, 90], 0),
    ([5, -30, 10, 12, -26], 0),
    ([-26, 12, 10, -30, 5], 1),
    ([1, -2, 3], 3),
])
def test_locked_cycles(errors, expected):
    assert locked_cycles(np.array(errors) * PS) == expected


def test_locked_cycles_window():
    errors = np.array([40, 10, 30, 5]) * PS
    assert locked_cycles(errors, 35 * PS) == 3
    assert locked_cycles(errors, 20 * PS) == 1


@pytest.mark.parametrize("errors", [[], [1e-12, np.nan], [[1e-12, 2e-12]]])
def test_locked_cycles_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        locked_cycles(errors)


# -- static_phase_error ------------------------------------------------------

def test_static_phase_error_takes_last_cycles():
    early = np.full(40, 50 * PS)
    late = np.full(32, -3 * PS) + np.tile([-1, 1], 16) * PS
    assert static_phase_error(np.concatenate((early, late))) == pytest.approx(3 * PS)
    assert static_phase_error(np.concatenate((late, early))) == pytest.approx(50 * PS)


def test_static_phase_error_is_mean_not_peak():
    errors = np.tile([-2, 8], 16) * PS
    assert static_phase_error(errors) == pytest.approx(3 * PS)
    assert static_phase_error(errors, last=4) == pytest.approx(3 * PS)


@pytest.mark.parametrize("errors, last", [
    (np.zeros(31), 32),
    (np.array([]), 32),
    (np.r_[np.zeros(31), np.nan], 32),
    (np.zeros(32), 0),
])
def test_static_phase_error_rejects_bad_input(errors, last):
    with pytest.raises(ValueError):
        static_phase_error(errors, last)


# -- static_phase_drift ------------------------------------------------------

def test_static_phase_drift_between_last_two_windows():
    early = np.full(40, 50 * PS)
    before = np.full(32, -7 * PS) + np.tile([-1, 1], 16) * PS
    last = np.full(32, -4 * PS) + np.tile([2, -2], 16) * PS
    assert static_phase_drift(np.concatenate((early, before, last))) == pytest.approx(3 * PS)
    assert static_phase_drift(np.concatenate((early, last, before))) == pytest.approx(3 * PS)


def test_static_phase_drift_of_a_decaying_tail():
    # 1 ps a cycle less each cycle: means of -1.5 and -5.5 ps over windows of 4
    errors = -np.arange(8) * PS
    assert static_phase_drift(errors, last=4) == pytest.approx(4 * PS)
    assert static_phase_drift(errors[::-1], last=4) == pytest.approx(4 * PS)
    assert static_phase_drift(np.full(64, -7.5 * PS)) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("errors, last", [
    (np.zeros(63), 32),
    (np.array([]), 32),
    (np.r_[np.zeros(63), np.nan], 32),
    (np.zeros(64), 0),
    (np.zeros(64), 2.5),
])
def test_static_phase_drift_rejects_bad_input(errors, last):
    with pytest.raises(ValueError):
        static_phase_drift(errors, last)


# -- decay_constant ----------------------------------------------------------

def cycle_grid(count=176):
    return 4 * NS * np.arange(count)


@pytest.mark.parametrize("amplitude", [250 * PS, -250 * PS])
def test_decay_of_exponential(amplitude):
    times = cycle_grid()
    start = 100 * NS
    errors = amplitude * np.exp(-(times - start) / (60 * NS)) + 4 * PS
    assert decay_constant(times, errors, start) == pytest.approx(60 * NS, rel=0.01)


def test_decay_ignores_cycles_before_start():
    times = cycle_grid()
    start = 256 * NS
    errors = np.where(times < start, -400 * PS,
                      120 * PS * np.exp(-(times - start) / (30 * NS)) - 2 * PS)
    assert decay_constant(times, errors, start) == pytest.approx(30 * NS, rel=0.01)


def test_decay_of_ringing_envelope():
    times = cycle_grid()
    start = 40 * NS
    shifted = times - start
    errors = (200 * PS * np.exp(-shifted / (60 * NS))
              * np.cos(2 * np.pi * shifted / (250 * NS)) + 3 * PS)
    assert decay_constant(times, errors, start) == pytest.approx(60 * NS, rel=0.02)


@pytest.mark.parametrize("errors", [
    20 * PS * np.sin(2 * np.pi * cycle_grid() / (200 * NS)),
    -5 * PS + 0.1 * PS * np.arange(176),
    5 * PS * np.exp(cycle_grid() / (150 * NS)),
    np.full(176, 7 * PS),
])
def test_decay_none(errors):
    assert decay_constant(cycle_grid(), errors, 0.0) == np.inf


@pytest.mark.parametrize("times, errors, start", [
    (cycle_grid(count=7), np.ones(7) * PS, 0.0),
    (cycle_grid(), np.ones(176) * PS, cycle_grid()[-7]),
    (cycle_grid(), np.ones(175) * PS, 0.0),
    (cycle_grid()[::-1], np.ones(176) * PS, 0.0),
    (cycle_grid(), np.r_[np.ones(175), np.nan] * PS, 0.0),
    (cycle_grid(), np.ones(176) * PS, np.nan),
])
def test_decay_rejects_bad_input(times, errors, start):
    with pytest.raises(ValueError):
        decay_constant(times, errors, start)


# -- supply_power ------------------------------------------------------------

def square_current(low=-1e-3, high=-3e-3, period=4 * NS, count=10):
    # Half a period at each level, with 10 ps edges.
    corners = []
    for cycle in range(count):
        begin = cycle * period
        corners += [(begin, low), (begin + period / 2 - 10 * PS, low),
                    (begin + period / 2, high), (begin + period - 10 * PS, high)]
    corners.append((count * period, low))
    time, current = map(np.array, zip(*corners))
    return time, current


def test_power_of_square_current():
    time, current = square_current()
    # Each 4 ns cycle holds 2 ns at 1 mA, 2 ns at 3 mA and two 10 ps edges
    # averaging 2 mA, so the mean is exactly 2 mA.
    assert supply_power(time, current, 0.7, 8 * NS, 32 * NS) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_window_between_samples():
    time, current = square_current()
    # From 8.5 ns to 9.5 ns the current is 1 mA throughout.
    assert supply_power(time, current, 0.7, 8.5 * NS, 9.5 * NS) == pytest.approx(0.7e-3, rel=1e-9)
    assert supply_power(time, current, 0.7, 10.5 * NS, 11.5 * NS) == pytest.approx(2.1e-3, rel=1e-9)


def test_power_with_supply_waveform():
    time = np.linspace(0, 10 * NS, 11)
    vdd = np.where(time < 5 * NS, 0.7, 0.665)
    current = np.full(11, -2e-3)
    assert supply_power(time, current, vdd, 0, 4 * NS) == pytest.approx(1.4e-3, rel=1e-9)
    assert supply_power(time, current, vdd, 6 * NS, 10 * NS) == pytest.approx(1.33e-3, rel=1e-9)


def test_power_rejects_wrong_sign():
    time, current = square_current()
    with pytest.raises(ValueError):
        supply_power(time, -current, 0.7, 0, 40 * NS)


@pytest.mark.parametrize("t_start, t_stop", [
    (-1 * NS, 10 * NS), (30 * NS, 41 * NS), (10 * NS, 10 * NS), (12 * NS, 10 * NS),
])
def test_power_rejects_bad_window(t_start, t_stop):
    time, current = square_current()
    with pytest.raises(ValueError):
        supply_power(time, current, 0.7, t_start, t_stop)


@pytest.mark.parametrize("time, current, vdd", [
    ([], [], 0.7),
    ([0.0, 1.0, 2.0], [-1.0, -1.0], 0.7),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0], 0.7),
    ([0.0, 2.0, 1.0], [-1.0, -1.0, -1.0], 0.7),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], np.nan),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], [0.7, 0.7]),
])
def test_power_rejects_bad_input(time, current, vdd):
    with pytest.raises(ValueError):
        supply_power(time, current, vdd, 0.5, 1.5)


# -- edge_count --------------------------------------------------------------

def test_edge_count_takes_both_directions():
    time, wave = clock([0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], 10 * NS, width=0.5 * NS)
    assert measure.edge_count(time, wave, 0.35, 1.2 * NS, 10 * NS) == 6
    assert measure.edge_count(time, wave, 0.35, 0.0, 10 * NS) == 8


def test_edge_count_of_a_stopped_output_is_zero():
    time, wave = clock([0.5 * NS, 1.5 * NS], 10 * NS, width=0.5 * NS)
    assert measure.edge_count(time, wave, 0.35, 3 * NS, 10 * NS) == 0
    assert measure.edge_count(time, 0.7 - wave, 0.35, 3 * NS, 10 * NS) == 0


def test_edge_count_catches_one_late_edge():
    time = np.linspace(0, 10 * NS, 2001)
    wave = np.clip((time - 8 * NS) / (1 * NS), 0, 1) * 0.7
    assert measure.edge_count(time, wave, 0.35, 1 * NS, 10 * NS) == 1
    assert measure.edge_count(time, 0.7 - wave, 0.35, 1 * NS, 10 * NS) == 1
    assert measure.edge_count(time, wave, 0.35, 1 * NS, 8.4 * NS) == 0


@pytest.mark.parametrize("time, wave, start, stop", [
    (np.linspace(0, 5 * NS, 11), np.zeros(11), 1 * NS, 10 * NS),
    (np.linspace(0, 10 * NS, 11), np.zeros(11), 3 * NS, 3 * NS),
    (np.linspace(1 * NS, 10 * NS, 11), np.zeros(11), 0.0, 10 * NS),
    (np.linspace(0, 10 * NS, 11), np.r_[np.zeros(10), np.nan], 1 * NS, 10 * NS),
    (np.linspace(0, 10 * NS, 11), np.zeros(10), 1 * NS, 10 * NS),
])
def test_edge_count_bad_input_fails(time, wave, start, stop):
    with pytest.raises(ValueError):
        measure.edge_count(time, wave, 0.35, start, stop)


# -- Transistor runs started in lock -----------------------------------------

def _ring_and_div(ratio, periods, bad=None):
    ring = np.arange(ratio * periods + 1) * 1.0
    div = ring[::ratio] + 0.3
    if bad is not None:
        div = np.delete(div, bad)
    return div, ring


def test_count_errors_clean_run_is_zero():
    div, ring = _ring_and_div(15, 12)
    assert measure.count_errors(div, ring, 15, 0.0, 10) == 0


def test_count_errors_catch_a_wrong_ratio():
    div, ring = _ring_and_div(15, 12)
    assert measure.count_errors(div, ring, 16, 0.0, 10) == 10
    assert measure.count_errors(div, ring, 8, 0.0, 10) == 10


def test_count_errors_catch_a_dropped_edge():
    div, ring = _ring_and_div(15, 12, bad=3)
    assert measure.count_errors(div, ring, 15, 0.0, 10) == 1


def test_count_errors_count_a_short_run():
    div, ring = _ring_and_div(15, 4)
    assert measure.count_errors(div, ring, 15, 0.0, 10) == 6


@pytest.mark.parametrize("args", [
    ([], [1.0, 2.0], 15, 0.0, 10),
    ([1.0, 2.0], [2.0, 1.0], 15, 0.0, 10),
    ([1.0, 2.0], [1.0, 2.0], 2.5, 0.0, 10),
    ([1.0, np.nan], [1.0, 2.0], 15, 0.0, 10),
])
def test_count_errors_bad_input_fails(args):
    with pytest.raises(ValueError):
        measure.count_errors(*args)


def test_sign_right_loop_passes():
    early = 20e-12 * 0.9 ** np.arange(10)
    assert measure.sign_errors(early, -early, 0.3503, 0.3500) == 0


def test_sign_reversed_loop_fails_both_checks():
    early = 20e-12 * 1.08 ** np.arange(10)
    assert measure.sign_errors(early, -early, 0.3500, 0.3503) == 2


def test_sign_checks_each_count_once():
    early = 20e-12 * 0.9 ** np.arange(10)
    assert measure.sign_errors(early, -early, 0.3500, 0.3503) == 1
    growing = 20e-12 * 1.08 ** np.arange(10)
    assert measure.sign_errors(growing, -growing, 0.3503, 0.3500) == 1


@pytest.mark.parametrize("args", [
    ([20e-12, 10e-12], [-20e-12], 0.35, 0.34),
    ([-20e-12, -10e-12], [20e-12, 10e-12], 0.35, 0.34),
    ([20e-12, 10e-12], [-20e-12, -10e-12], np.nan, 0.34),
])
def test_sign_bad_input_fails(args):
    with pytest.raises(ValueError):
        measure.sign_errors(*args)


def test_transition_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.clip((time - 0.2e-9) / 50e-12, 0, 1) - np.clip((time - 0.6e-9) / 25e-12, 0, 1)
    assert measure.transition_time(time, wave, 0.1, 0.9, "rise") == pytest.approx(40e-12, rel=1e-3)
    assert measure.transition_time(time, wave, 0.1, 0.9, "fall") == pytest.approx(20e-12, rel=1e-3)


def test_transition_time_without_an_edge_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.transition_time(time, np.zeros(11), 0.1, 0.9)
    with pytest.raises(ValueError):
        measure.transition_time(time, np.zeros(11), 0.9, 0.1)
