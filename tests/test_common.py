# ----------------------------------------------------------------------------
# test_common.py : pool size of the benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
from model import ngspice  # noqa: E402


@pytest.mark.parametrize("given, expected", [(None, 1), ("1", 1), ("3", 3)])
def test_pool_follows_the_setting(monkeypatch, given, expected):
    if given is None:
        monkeypatch.delenv("NAIAD_POOL", raising=False)
    else:
        monkeypatch.setenv("NAIAD_POOL", given)
    assert common.pool_size() == expected


@pytest.mark.parametrize("given", ["0", "two", "", "-1"])
def test_garbled_pool_fails(monkeypatch, given):
    monkeypatch.setenv("NAIAD_POOL", given)
    with pytest.raises(ngspice.SimulationError):
        common.pool_size()


# ----------------------------------------------------------------------------
# Stepped control levels
# ----------------------------------------------------------------------------
def alternating_edges(period, count, start=0.1e-9, skew=0.003):
    """Rising edges whose periods alternate by skew about period."""
    periods = period * (1 + skew * (-1.0) ** np.arange(count - 1))
    return start + np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("count", [3, 4, 5, 8])
def test_pair_frequency_cancels_the_alternation(count):
    edges = alternating_edges(1 / 3e9, count)
    assert common.pair_frequency(edges) == pytest.approx(3e9, rel=1e-9)


@pytest.mark.parametrize("count", [0, 1, 2])
def test_pair_frequency_without_a_pair_fails(count):
    with pytest.raises(ValueError):
        common.pair_frequency(alternating_edges(1 / 3e9, 3)[:count])


def test_level_windows_hold_a_pair_at_their_bound():
    windows = common.level_windows([2e9, 4e9])
    assert windows[0][0] == pytest.approx(common.LEVEL_START)
    assert windows[1][0] == pytest.approx(windows[0][1] + common.LEVEL_SETTLE)
    for (begin, end), bound in zip(windows, (2e9, 4e9)):
        assert (end - begin) * bound > 3
        assert (end - begin) * bound < 4
    with pytest.raises(ValueError):
        common.level_windows([2e9, 0.0])


def test_level_source_steps_after_each_window():
    windows = [(0.25e-9, 1.0e-9), (1.3e-9, 2.0e-9)]
    line = common.level_source([0.1, 0.3], windows)
    assert line.startswith("Vctrl vctrl 0 PWL(0 0.100000 ")
    numbers = [float(word) for word in line.split("(")[1].rstrip(")").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values == [0.1, 0.1, 0.3]
    assert times[1] == pytest.approx(1.0e-9)
    assert times[2] - times[1] == pytest.approx(common.LEVEL_RAMP)
