# ----------------------------------------------------------------------------
# test_divider_bench.py : request schedules of the divider bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider as bench  # noqa: E402

T = bench.IN_PERIOD


# -- top band ----------------------------------------------------------------

def test_top_schedule_known_answer():
    schedule, stop = bench.top_schedule(5e9)
    assert [ratio for _, ratio in schedule] == [15, 8]
    assert schedule[0][0] == pytest.approx(0.3e-9)
    # 47 ring periods to load, then 2 of the 4 counted ones at N = 15
    assert schedule[1][0] == pytest.approx(0.3e-9 + 77 / 4.9e9)
    assert stop == pytest.approx(schedule[1][0] + 79 / 4.9e9)


@pytest.mark.parametrize("rate", [4.0e9, 6.0e9])
def test_top_schedule_keeps_the_counted_periods_before_the_second_load(rate):
    (first_at, _), (switch, _) = bench.top_schedule(rate)[0]
    slow = bench.TOP_SLOW * rate
    counted = bench.TOP_PERIODS + bench.TOP_MARGIN
    counted_end = first_at + (bench.TOP_LOAD + counted * 15) / slow
    assert switch + 2 * 15 / slow >= counted_end * (1 - 1e-12)
    assert switch + 2 * 15 / slow < counted_end + 15 / slow


# -- ratio chain -------------------------------------------------------------

DIRECTIONS = [(8, 15), (15, 8), (8, 9), (9, 8)]


def test_chain_holds_the_widest_step_and_a_step_of_one_both_ways():
    schedule, _ = bench.chain_schedule()
    found = {(old, new) for (_, old), (_, new) in zip(schedule[:-1], schedule[1:])}
    assert found == set(DIRECTIONS)
    assert schedule[0][1] == 8 and schedule[-1][1] == 8


def test_chain_meets_every_phase_in_each_direction():
    schedule, stop = bench.chain_schedule()
    phases = {direction: [] for direction in DIRECTIONS}
    for (_, old), (at, new) in zip(schedule[:-1], schedule[1:]):
        phases[(old, new)].append(round((at / T) % 1 * bench.PHASES) % bench.PHASES)
    for found in phases.values():
        assert sorted(found) == list(range(bench.PHASES))
    assert stop > schedule[-1][0] + 3 * 9 * T + 3 * 8 * T


def test_chain_requests_wait_for_the_latest_acknowledge():
    schedule, _ = bench.chain_schedule()
    times = np.array([at for at, _ in schedule])
    # the first request may meet any held ratio at power-up
    assert times[1] - times[0] >= 3 * 15 * T + bench.ACK_GAP
    # request k is synchronised at the ratio loaded by request k - 1
    gaps = np.diff(times)[1:]
    held = np.array([ratio for _, ratio in schedule[:-2]])
    assert np.all(gaps >= 3 * held * T + bench.ACK_GAP)
    assert np.all(gaps < 3 * held * T + bench.ACK_GAP + 2 * T)
