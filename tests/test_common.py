# ----------------------------------------------------------------------------
# test_common.py : pool size, band table and stepped levels of the benches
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
# Band table at vmid
# ----------------------------------------------------------------------------
def test_centre_bounds_each_band_by_the_one_above():
    freqs = {band: 1.7e9 * 1.06 ** band for band in common.BANDS}
    freqs[6] = freqs[4]     # a band that falls short of its bound
    calls = []

    def measure(band, bound):
        calls.append((band, bound))
        if freqs[band] < bound:
            raise ngspice.SimulationError("too few edges")
        return freqs[band]

    assert common.centre_frequencies(measure) == freqs
    bands = [band for band, _ in calls]
    assert bands[:10] == [15, 14, 13, 12, 11, 10, 9, 8, 7, 6] and bands.count(6) == 2
    for band, bound in calls:
        assert bound <= common.BAND_FLOOR * freqs.get(band + 1, 1e12) or band == 6

    def short(band, bound):
        raise ngspice.SimulationError("too few edges")

    with pytest.raises(ngspice.SimulationError):
        common.centre_frequencies(short)


def test_centre_chains_side_by_side_head_with_the_slowest_bound():
    freqs = {band: 1.7e9 * 1.06 ** band for band in common.BANDS}
    calls = []

    def measure(band, bound):
        calls.append((band, bound))
        return freqs[band]

    assert common.centre_frequencies(measure, chains=2) == freqs
    bounds = dict(calls)
    assert len(calls) == len(freqs)
    for band, bound in bounds.items():
        slowest = common.SLOWEST_HZ * common.BAND_RATIO ** (band / max(common.BANDS))
        if band in (15, 5):
            assert bound == slowest
        else:
            assert bound == max(slowest, common.BAND_FLOOR * freqs[band + 1])


def test_sequencer_band_from_centre_frequencies():
    # counted at N = 12: 2.99 GHz reads 63 and 3.15 GHz 67, so the reserve
    # takes the band above
    centre = {9: 2.99e9, 10: 3.15e9, 8: 2.82e9}
    for order in (centre, dict(reversed(list(centre.items())))):
        assert common.sequencer_band(order, 12) == 10
        assert common.sequencer_band(order, 11) == 8


def test_search_without_a_band_in_reach_fails():
    with pytest.raises(ValueError):
        common.sequencer_band({0: 2.0e9}, 12)
    with pytest.raises(ValueError):
        common.sequencer_band({}, 12)


def test_band_centres_count_every_band_at_vmid_in_its_own_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("NAIAD_POOL", "2")
    calls = []

    def run_levels(header, netlist, folder, band, levels, bounds, start):
        calls.append((Path(folder).name, band, tuple(levels), bounds[0]))
        return [1.7e9 * 1.06 ** band]

    monkeypatch.setattr(common, "run_levels", run_levels)
    centre = common.band_centres("h", "n", tmp_path, None, 0.3481)
    assert centre == {band: 1.7e9 * 1.06 ** band for band in common.BANDS}
    assert sorted(band for _, band, _, _ in calls) == list(common.BANDS)
    for name, band, levels, _ in calls:
        assert name == f"band{band:02d}" and levels == (0.3481,)


def test_confirm_band_prints_and_passes_the_band_search_band(capsys):
    # counted at N = 15: band 14 reads 61 and band 15 66
    centre = {14: 3.594e9, 15: 3.920e9}
    assert common.confirm_band(15, centre, 15) == 15
    assert capsys.readouterr().out == "sequencer_band = 15\n"


def test_confirm_band_fails_on_another_band(capsys):
    centre = {14: 3.594e9, 15: 3.920e9}
    with pytest.raises(ValueError, match="band 14.*band 15"):
        common.confirm_band(14, centre, 15)
    assert capsys.readouterr().out == "sequencer_band = 15\n"
    with pytest.raises(ValueError):
        common.confirm_band(15, {14: 3.594e9, 15: float("nan")}, 15)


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
