# ----------------------------------------------------------------------------
# test_divider.py : known-answer tests of the divider measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import divider

PS = 1e-12
T = 1 / 3.75e9
DELAY = 80 * PS
HIGH = 4


def divided(ratios, offset=DELAY):
    """Edges of an ideal divider: input rises, div rises, div falls, load times.

    ratios is [(ratio, periods)], each ratio loaded at the start of its
    first period, the load timed half a period after that period's edge.
    """
    count = sum(ratio * periods for ratio, periods in ratios)
    clock = T * np.arange(count + 2)
    rises, falls, loads = [], [], []
    index = 0
    for ratio, periods in ratios:
        for period in range(periods):
            rises.append(clock[index] + offset)
            falls.append(clock[index + HIGH] + offset)
            if period == 0:
                loads.append((clock[index] + offset + T / 2, ratio))
            index += ratio
    rises.append(clock[index] + offset)
    return clock, np.array(rises), np.array(falls), loads


# -- phases ------------------------------------------------------------------

def test_phases_of_a_clean_clock():
    _, rises, falls, _ = divided([(8, 3)])
    starts, widths, highs = divider.phases(rises, falls)
    assert widths == pytest.approx([4 * T, 4 * T] * 3)
    assert list(highs) == [True, False] * 3
    assert starts[0] == rises[0]


def test_phases_start_low_when_first_edge_falls():
    _, rises, falls, _ = divided([(15, 2)])
    starts, widths, highs = divider.phases(rises[1:], falls)
    assert not highs[0]
    assert widths[0] == pytest.approx(11 * T)


@pytest.mark.parametrize("rises, falls", [
    ([1.0, 2.0], [1.5, 1.7]),
    ([1.0, 1.2], [1.5, 2.5]),
    ([1.0], [1.0]),
    ([1.0, np.nan], [1.5]),
    ([2.0, 1.0], [1.5]),
    ([], []),
])
def test_phases_reject_garbled_edges(rises, falls):
    with pytest.raises(ValueError):
        divider.phases(rises, falls)


# -- input_counts and ratio_errors ------------------------------------------

def test_counts_of_each_ratio():
    clock, rises, _, _ = divided([(8, 2), (15, 2), (12, 1)])
    assert list(divider.input_counts(rises, clock)) == [8, 8, 15, 15, 12]


def test_ratio_errors_clean_changes():
    clock, rises, _, loads = divided([(8, 3), (15, 3), (12, 2), (13, 2)])
    assert divider.ratio_errors(rises, clock, loads) == 0


def test_ratio_errors_catch_a_period_one_short():
    clock, rises, _, loads = divided([(12, 4)])
    rises[2] -= T
    assert divider.ratio_errors(rises, clock, loads) == 2


def test_ratio_errors_catch_a_ratio_left_unloaded():
    clock, rises, _, loads = divided([(8, 3), (8, 3)])
    loads[1] = (loads[1][0], 15)
    # the period holding the load may still divide by 8
    assert divider.ratio_errors(rises, clock, loads) == 2


def test_ratio_errors_accept_either_ratio_in_the_load_period():
    clock, rises, _, loads = divided([(8, 3), (15, 3)])
    late = [loads[0], (loads[1][0] - T, 15)]
    assert divider.ratio_errors(rises, clock, late) == 0


def test_ratio_errors_fail_when_a_load_governs_nothing():
    clock, rises, _, loads = divided([(8, 3), (15, 1)])
    loads.append((rises[-1] - T / 2, 8))
    with pytest.raises(ValueError):
        divider.ratio_errors(rises, clock, loads)


@pytest.mark.parametrize("loads", [[], [(1e-9, 8.5)], [(2e-9, 8), (1e-9, 9)],
                                   [(np.nan, 8)]])
def test_ratio_errors_reject_bad_loads(loads):
    clock, rises, _, _ = divided([(8, 3)])
    with pytest.raises(ValueError):
        divider.ratio_errors(rises, clock, loads)


def test_counts_reject_a_short_input_record():
    clock, rises, _, _ = divided([(8, 3)])
    with pytest.raises(ValueError):
        divider.input_counts(rises, clock[:-2])


# -- steady_phases and short_pulses -----------------------------------------

def run(ratios):
    clock, rises, falls, loads = divided(ratios)
    changes = [(at - T, old, new) for (at, new), (_, old) in zip(loads[1:], loads[:-1])]
    return clock, rises, falls, loads, changes


def test_steady_phases_by_ratio():
    _, rises, falls, loads, _ = run([(8, 3), (15, 3)])
    steady = divider.steady_phases(rises, falls, loads)
    assert steady[8] == pytest.approx((4 * T, 4 * T))
    assert steady[15] == pytest.approx((4 * T, 11 * T))


def test_no_short_pulse_in_clean_changes():
    _, rises, falls, loads, changes = run([(8, 3), (15, 3), (8, 3), (12, 3), (13, 3), (12, 3)])
    steady = divider.steady_phases(rises, falls, loads)
    starts, widths, _ = divider.phases(rises, falls)
    assert divider.short_pulses(starts, widths, changes, steady, 8) == 0


@pytest.mark.parametrize("index, shift", [(1, 0.5 * T), (4, -0.5 * T), (2, -1.0 * T)])
def test_shortened_pulse_is_caught(index, shift):
    _, rises, falls, loads, changes = run([(8, 3), (15, 3)])
    steady = divider.steady_phases(rises, falls, loads)
    falls = falls.copy()
    falls[index] += shift
    starts, widths, _ = divider.phases(rises, falls)
    assert divider.short_pulses(starts, widths, changes, steady, 8) == 1


def test_short_limit_follows_the_ratios_involved():
    # A low phase of 6 periods is short for 12 and 13 (8 and 9 steady) only
    # against a 95 % limit of their own low phase, not of the high phase.
    _, rises, falls, loads, changes = run([(12, 3), (13, 3)])
    steady = {12: (8 * T, 8 * T), 13: (8 * T, 9 * T)}
    starts, widths, _ = divider.phases(rises, falls)
    assert divider.short_pulses(starts, widths, changes, steady, 12) == 6
    steady = {12: (4 * T, 8 * T), 13: (4 * T, 9 * T)}
    assert divider.short_pulses(starts, widths, changes, steady, 12) == 0


def test_short_pulses_fail_without_a_steady_phase():
    _, rises, falls, loads, changes = run([(8, 3), (15, 3)])
    starts, widths, _ = divider.phases(rises, falls)
    with pytest.raises(ValueError):
        divider.short_pulses(starts, widths, changes, {8: (4 * T, 4 * T)}, 8)


def test_steady_phases_reject_a_lost_fall():
    _, rises, falls, loads, _ = run([(8, 3)])
    with pytest.raises(ValueError):
        divider.steady_phases(rises, np.delete(falls, 2), loads)


# -- divider_delay -----------------------------------------------------------

@pytest.mark.parametrize("delay", [40 * PS, 120 * PS])
def test_delay_from_last_input_edge(delay):
    clock, rises, _, _ = divided([(8, 2), (15, 2)], offset=delay)
    assert divider.divider_delay(rises, clock) == pytest.approx(delay)


def test_delay_fails_before_any_input_edge():
    clock, rises, _, _ = divided([(8, 2)])
    with pytest.raises(ValueError):
        divider.divider_delay(rises, clock + T)


# -- band_count_errors -------------------------------------------------------

def test_band_counts_clean_loads():
    clock, rises, _, loads = divided([(15, 22), (8, 22)])
    assert divider.band_count_errors(rises, clock, loads, 20) == [0, 0]


@pytest.mark.parametrize("index, errors", [(3, [2, 0]), (30, [0, 2])])
def test_band_counts_catch_a_lost_input_period(index, errors):
    clock, rises, _, loads = divided([(15, 22), (8, 22)])
    rises = rises.copy()
    rises[index] -= T
    assert divider.band_count_errors(rises, clock, loads, 20) == errors


def test_band_counts_catch_swapped_ratios():
    clock, rises, _, loads = divided([(15, 22), (8, 22)])
    swapped = [(loads[0][0], 8), (loads[1][0], 15)]
    assert divider.band_count_errors(rises, clock, swapped, 20) == [20, 20]


def test_band_counts_fail_a_short_record_and_an_early_load():
    clock, rises, _, loads = divided([(15, 22), (8, 22)])
    assert divider.band_count_errors(rises[:-5], clock, loads, 20) == [0, 4]
    early = [loads[0], (rises[19] + T / 2, 8)]
    assert divider.band_count_errors(rises, clock, early, 20)[0] == 2


@pytest.mark.parametrize("expected", [0, 2.5])
def test_band_counts_reject_a_bad_count(expected):
    clock, rises, _, loads = divided([(15, 3)])
    with pytest.raises(ValueError):
        divider.band_count_errors(rises, clock, loads, expected)
