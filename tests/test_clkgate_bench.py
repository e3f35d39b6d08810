# ----------------------------------------------------------------------------
# test_clkgate_bench.py : enable schedule and figures of the clkgate bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clkgate as bench  # noqa: E402
from model import ngspice  # noqa: E402

PS = 1e-12
PERIOD = 200 * PS
VDD = 0.7
GRID = 0.5 * PS
DELAY = 8 * PS
CLOCK_TO_OUT = 30 * PS


def ring_high(time):
    return (time % PERIOD) < PERIOD / 2


def enable_high(time, rises, falls):
    high = np.zeros(time.size, bool)
    for rise, fall in zip(rises, falls):
        high |= (time >= rise) & (time < fall)
    return high


def synchronised(time, rises, falls):
    """The enable through two flops on the ring's falling edges."""
    ring_falls = np.arange(0.5, time[-1] / PERIOD + 1) * PERIOD
    sampled = enable_high(ring_falls, rises, falls)
    held = np.concatenate(([False], sampled[:-1]))
    index = np.searchsorted(ring_falls + CLOCK_TO_OUT, time, side="right") - 1
    return np.where(index >= 0, held[np.maximum(index, 0)], False)


def waves(synchronise=True, open_gate=True):
    rises, falls, stop = bench.schedule(PERIOD)
    time = np.arange(0, stop + GRID, GRID)
    if synchronise:
        held = synchronised(time - DELAY, rises, falls)
    else:
        held = enable_high(time - DELAY, rises, falls)
    held &= open_gate
    gated = ring_high(time - DELAY) & held
    out = np.interp(time - 20 * PS, time, gated.astype(float))
    enable = enable_high(time - 15 * PS, rises, falls)
    named = {"time": time, "ring": VDD * ring_high(time), "gated": VDD * gated,
             "clk_out": VDD * out, "enable": VDD * enable, "held_b": VDD * ~held}
    return named, rises, falls, stop


def test_schedule_steps_the_edges_across_one_period():
    rises, falls, stop = bench.schedule(PERIOD)
    assert len(rises) == len(falls) == bench.STEPS
    assert np.diff(rises) == pytest.approx(
        np.full(bench.STEPS - 1, bench.CYCLE * PERIOD + PERIOD / bench.STEPS))
    assert np.array(falls) - np.array(rises) == pytest.approx(
        np.full(bench.STEPS, bench.ON_PERIODS * PERIOD))
    assert stop > falls[-1] + PERIOD


def test_schedule_refuses_no_period():
    with pytest.raises(ValueError):
        bench.schedule(0)


def test_synchronised_gate_gives_no_runt():
    named, rises, falls, stop = waves()
    figures = bench.band_figures(named, VDD, rises, falls, stop, PERIOD)
    assert figures["runt_pulses"] == 0
    assert figures["gate_delay_ps"] == pytest.approx(DELAY / PS, abs=0.5)
    assert figures["enable_phase_gap"] == pytest.approx(1 / bench.STEPS, abs=0.005)
    assert figures["shortest_out_phase_ps"] == pytest.approx(100, abs=1)
    # held moves CLOCK_TO_OUT after a falling edge, seen DELAY late
    assert figures["enable_margin_ps"] == pytest.approx(
        (PERIOD / 2 - CLOCK_TO_OUT - DELAY) / PS, abs=1)


def test_plain_and_gate_gives_runts():
    named, rises, falls, stop = waves(synchronise=False)
    figures = bench.band_figures(named, VDD, rises, falls, stop, PERIOD)
    # Rises and falls each land in the high phase in half of their 20 steps,
    # and all but the steps next to the ring's own edges cut a runt.
    assert 12 <= figures["runt_pulses"] <= 20


def test_gate_that_never_opens_fails():
    named, rises, falls, stop = waves(open_gate=False)
    with pytest.raises(ngspice.SimulationError):
        bench.band_figures(named, VDD, rises, falls, stop, PERIOD)


def test_gate_that_never_closes_fails():
    named, rises, falls, stop = waves()
    named["clk_out"] = np.interp(named["time"] - 20 * PS, named["time"], named["ring"])
    named["gated"] = np.interp(named["time"] - DELAY, named["time"], named["ring"])
    with pytest.raises(ngspice.SimulationError):
        bench.band_figures(named, VDD, rises, falls, stop, PERIOD)


def test_stuck_latch_fails():
    named, rises, falls, stop = waves()
    named["held_b"] = np.full(named["time"].size, VDD)
    with pytest.raises(ngspice.SimulationError):
        bench.band_figures(named, VDD, rises, falls, stop, PERIOD)


def test_missing_enable_edge_fails():
    named, rises, falls, stop = waves()
    named["enable"] = np.where(named["time"] > falls[-1] - PERIOD, VDD, named["enable"])
    with pytest.raises(ngspice.SimulationError):
        bench.band_figures(named, VDD, rises, falls, stop, PERIOD)


def test_ring_period_from_whole_pairs():
    time = np.arange(0, 3e-9, GRID)
    named = {"time": time, "ring": VDD * ring_high(time - 0.1 * PERIOD)}
    assert bench.ring_period(named, VDD) == pytest.approx(PERIOD, rel=1e-4)


def test_ring_period_fails_on_a_stopped_ring():
    time = np.arange(0, 3e-9, GRID)
    with pytest.raises(ngspice.SimulationError):
        bench.ring_period({"time": time, "ring": np.zeros(time.size)}, VDD)


def test_latch_moving_while_the_ring_is_high_gives_a_negative_margin():
    named, rises, falls, stop = waves()
    named["held_b"] = np.interp(named["time"] + 0.3 * PERIOD, named["time"], named["held_b"])
    figures = bench.band_figures(named, VDD, rises, falls, stop, PERIOD)
    assert figures["enable_margin_ps"] < 0
