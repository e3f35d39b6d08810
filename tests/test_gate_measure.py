# ----------------------------------------------------------------------------
# test_gate_measure.py : known-answer tests of the output gate's measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import gate_delays, phases, runt_pulses

PS = 1e-12


def square(edges, stop, step=1 * PS, vdd=0.7, rise=10 * PS):
    """A wave that starts low and toggles at the given 50 % crossings."""
    time = np.arange(0, stop, step)
    wave = np.zeros(time.size)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        wave = wave + (ramp if index % 2 == 0 else -ramp)
    return time, vdd * wave


# -- phases ------------------------------------------------------------------

def test_phases_of_unequal_duty():
    edges = [100 * PS, 200 * PS, 350 * PS, 450 * PS, 600 * PS]
    time, wave = square(edges, 800 * PS)
    starts, lengths, high = phases(time, wave, 0.35)
    assert starts == pytest.approx(edges[:-1], abs=0.01 * PS)
    assert lengths == pytest.approx([100 * PS, 150 * PS, 100 * PS, 150 * PS], abs=0.01 * PS)
    assert list(high) == [True, False, True, False]


def test_phases_starting_high():
    time, wave = square([50 * PS, 300 * PS, 380 * PS], 600 * PS)
    wave = 0.7 - wave
    _, lengths, high = phases(time, wave, 0.35)
    assert lengths == pytest.approx([250 * PS, 80 * PS], abs=0.01 * PS)
    assert list(high) == [False, True]


def test_phases_garbled():
    with pytest.raises(ValueError):
        phases([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        phases([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        phases([], [], 0.5)


# -- runt_pulses -------------------------------------------------------------

def test_runts_against_shortest_reference():
    reference = [100 * PS, 120 * PS, 100 * PS]
    assert runt_pulses([95 * PS, 89 * PS, 50 * PS, 400 * PS], reference) == 2
    assert runt_pulses([91 * PS, 100 * PS], reference) == 0


def test_runts_take_the_least_reference_in_either_order():
    lengths = [85 * PS, 95 * PS, 105 * PS]
    assert runt_pulses(lengths, [100 * PS, 200 * PS]) == 1
    assert runt_pulses(lengths, [200 * PS, 100 * PS]) == 1
    assert runt_pulses(lengths, [200 * PS, 110 * PS]) == 2


def test_runts_catch_a_halved_phase():
    assert runt_pulses([50 * PS], [100 * PS]) == 1
    assert runt_pulses([100 * PS], [50 * PS]) == 0


@pytest.mark.parametrize("lengths, reference", [
    ([], [100 * PS]),
    ([100 * PS], []),
    ([np.nan], [100 * PS]),
    ([100 * PS], [-100 * PS]),
    ([[100 * PS]], [100 * PS]),
])
def test_runts_refuse_missing_or_garbled(lengths, reference):
    with pytest.raises(ValueError):
        runt_pulses(lengths, reference)


# -- gate_delays -------------------------------------------------------------

def test_delays_known():
    source = np.array([100, 200, 300, 400]) * PS
    gated = np.array([207, 307, 409]) * PS
    assert gate_delays(source, gated) == pytest.approx([7 * PS, 7 * PS, 9 * PS])


def test_delays_take_the_latest_source_edge():
    source = np.array([100, 200, 300]) * PS
    assert gate_delays(source, np.array([260]) * PS) == pytest.approx([60 * PS])
    assert gate_delays(source, np.array([200]) * PS) == pytest.approx([0])


def test_delays_refuse_missing_or_garbled():
    source = np.array([100, 200]) * PS
    with pytest.raises(ValueError):
        gate_delays(source, np.array([90]) * PS)
    with pytest.raises(ValueError):
        gate_delays([], [1 * PS])
    with pytest.raises(ValueError):
        gate_delays([2 * PS, 1 * PS], [3 * PS])
    with pytest.raises(ValueError):
        gate_delays([1 * PS], [np.nan])
