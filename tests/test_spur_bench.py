# ----------------------------------------------------------------------------
# test_spur_bench.py : balance search and gain points of the spur bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur as bench  # noqa: E402
from model import ngspice  # noqa: E402


@pytest.mark.parametrize("rate, expected", [(3.5e9, 0.4), (4.0e9, 0.3)])
def test_second_gain_point_lies_towards_the_target(rate, expected):
    assert bench.second_point(0.35, rate) == pytest.approx(expected)


@pytest.mark.parametrize("trials", [
    [(-10e-12, -3e-6), (0.0, 7e-6)],
    [(0.0, 7e-6), (-10e-12, -3e-6)],
])
def test_secant_finds_the_zero_drift_offset(trials):
    # 1 uV a cycle for each ps, zero at -7 ps
    balance, slope = bench.secant(trials)
    assert balance == pytest.approx(-7e-12)
    assert slope == pytest.approx(1e6)


@pytest.mark.parametrize("trials", [
    [(-10e-12, 3e-6), (0.0, -7e-6)],
    [(-10e-12, 3e-6), (0.0, 3e-6)],
    [(-10e-12, -1e-6), (0.0, -0.99e-6)],
])
def test_secant_rejects_a_wrong_sign_no_slope_or_a_far_balance(trials):
    with pytest.raises(ngspice.SimulationError):
        bench.secant(trials)


def test_lock_runs_and_ripple_window_fit():
    assert bench.DRIFT_FROM + 3 <= bench.LOCK_CYCLES
    assert bench.RIPPLE_CYCLES <= bench.LOCK_CYCLES - 1


# band 14 and 15 at vmid at ss (design review R45): band 14 lies nearer
# 3.75 GHz in ratio, and the band search takes band 15
R45_CENTRE = {13: 3.33e9, 14: 3.594e9, 15: 3.920e9}


def test_lock_band_is_the_band_search_band():
    for order in (R45_CENTRE, dict(reversed(list(R45_CENTRE.items())))):
        assert bench.lock_band(order) == 15


def test_lock_band_out_of_reach_fails():
    with pytest.raises(ValueError, match="N = 15"):
        bench.lock_band({band: freq * 0.8 for band, freq in R45_CENTRE.items()})
