# ----------------------------------------------------------------------------
# test_ring_pd.py : edge counts of the ring power-down bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_pd as bench  # noqa: E402
from model import ngspice  # noqa: E402

VDD = 0.7
STEP = 2e-12


def waves(stop_clock, pd_at=2.05e-9, period=0.4e-9, stop=bench.STOP):
    """pd rising at pd_at, and clk_out a square wave with edges at 0.1 ns
    and every half period after it until stop_clock."""
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = ((time - 0.1e-9) % period) < period / 2
    clock = np.where(phase & (time < stop_clock), VDD, 0.0)
    pd = np.clip((time - pd_at) / 20e-12 + 0.5, 0, 1) * VDD
    return {"time": time, "pd": pd, "clk_out": clock}


def test_a_ring_that_stops_at_pd_counts_zero():
    running, after = bench.figures(waves(2.05e-9), VDD)
    assert running == 8
    assert after == 0


def test_a_ring_that_runs_on_is_counted():
    # edges every 0.2 ns from 3.1 ns to 5.9 ns, pd at 2.05 ns
    _, after = bench.figures(waves(6.05e-9), VDD)
    assert after == 15


def test_a_ring_that_never_ran_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.figures(waves(0.0), VDD)


def test_pd_that_never_rises_fails():
    record = waves(2.05e-9)
    record["pd"] = np.zeros(record["time"].size)
    with pytest.raises(ngspice.SimulationError):
        bench.figures(record, VDD)


def test_a_short_record_fails():
    record = waves(2.05e-9, stop=10e-9)
    with pytest.raises(ValueError):
        bench.figures(record, VDD)
