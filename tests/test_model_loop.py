# ----------------------------------------------------------------------------
# test_model_loop.py : phase-domain model and the model bench's figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import loop, ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402
import model_bench as bench  # noqa: E402

PERIOD = loop.REF_PERIOD
CASES = ROOT / "tests" / "cases"


def second_order(r=7e3, c1=22e-12, c2=1e-18):
    return loop.Filter(r, c1, c2)


def straight_oscillator(centre=3e9, gain=0.5, bands=(0,), step=1.08):
    """ln f linear in vctrl with Kvco/f = gain, each band step times the last."""
    vctrl = np.array([0.0, 0.35, 0.7])
    table = {band: centre * step ** index * np.exp(gain * (vctrl - 0.35))
             for index, band in enumerate(bands)}
    return loop.Oscillator(vctrl, table)


def locked_loop(parts, late, ratio=12, gear=4):
    """Loop at 3 GHz whose first divided edge comes `late` after the reference."""
    freq = parts.oscillator.freq(0, 0.35)
    return loop.Loop(parts, 0, ratio, 0.35, gear, phase=ratio / 2 - late * freq,
                     time=-PERIOD / 2)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def closed_form(icp, filt, kvco, ratio):
    """Crossing and margin of the loop with C2 left out and no delay."""
    a = icp * kvco / ((filt.c1 + filt.c2) * ratio)
    b = filt.r * filt.c1
    omega = np.sqrt((a ** 2 * b ** 2 + np.sqrt(a ** 4 * b ** 4 + 4 * a ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * b))


@pytest.mark.parametrize("icp, kvco, ratio", [(80e-6, 1.5e9, 12), (20e-6, 1.0e9, 8),
                                              (160e-6, 2.0e9, 15)])
def test_second_order_loop_matches_closed_form(icp, kvco, ratio):
    filt = second_order()
    ugb, margin = loop.crossover(icp, filt, kvco, ratio, delay=0)
    expected_ugb, expected_margin = closed_form(icp, filt, kvco, ratio)
    assert ugb == pytest.approx(expected_ugb, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.02)


def test_doubled_current_moves_the_crossing():
    filt = second_order()
    single, _ = loop.crossover(20e-6, filt, 1.5e9, 12, delay=0)
    double, _ = loop.crossover(40e-6, filt, 1.5e9, 12, delay=0)
    assert double / single == pytest.approx(closed_form(40e-6, filt, 1.5e9, 12)[0]
                                            / closed_form(20e-6, filt, 1.5e9, 12)[0], rel=1e-4)
    assert 1.5 < double / single < 2.1


def test_half_period_delay_takes_its_phase_from_the_margin():
    filt = loop.Filter.at()
    ugb, bare = loop.crossover(80e-6, filt, 1.5e9, 12, delay=0)
    delayed_ugb, delayed = loop.crossover(80e-6, filt, 1.5e9, 12)
    assert delayed_ugb == pytest.approx(ugb, rel=1e-9)
    assert bare - delayed == pytest.approx(np.degrees(2 * np.pi * ugb * PERIOD / 2), abs=1e-6)
    assert bare - delayed > 5


def test_second_capacitor_takes_its_pole_from_the_margin():
    filt = loop.Filter.at()
    ugb, margin = loop.crossover(80e-6, filt, 1.5e9, 12, delay=0)
    omega = 2 * np.pi * ugb
    expected = np.degrees(np.arctan(omega * filt.r * filt.c1) - np.arctan(omega * filt.tau))
    assert margin == pytest.approx(expected, abs=1e-6)


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError):
        loop.crossover(1e-30, loop.Filter.at(), 1.5e9, 12)
    with pytest.raises(ValueError):
        loop.crossover(-20e-6, loop.Filter.at(), 1.5e9, 12)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
def filter_ode(filt, current):
    def slope(_, state):
        vctrl, vseries = state
        flow = (vctrl - vseries) / filt.r
        return [(current - flow) / filt.c2, flow / filt.c1]
    return slope


@pytest.mark.parametrize("current, dt", [(80e-6, 1e-9), (-20e-6, 3e-9), (0.0, 10e-9)])
def test_filter_step_conserves_charge_and_follows_the_circuit(current, dt):
    filt = loop.Filter.at(1.2, 1.2)
    vctrl, vseries = 0.42, 0.31
    new_vctrl, new_vseries = filt.step(vctrl, vseries, current, dt)
    before = filt.c1 * vseries + filt.c2 * vctrl
    after = filt.c1 * new_vseries + filt.c2 * new_vctrl
    assert after - before == pytest.approx(current * dt, abs=1e-20)
    exact = solve_ivp(filter_ode(filt, current), (0, dt), [vctrl, vseries], method="Radau",
                      rtol=1e-10, atol=1e-12).y[:, -1]
    assert new_vctrl == pytest.approx(exact[0], abs=1e-7)
    assert new_vseries == pytest.approx(exact[1], abs=1e-7)


def test_filter_settles_to_the_shared_voltage():
    filt = loop.Filter.at()
    vctrl, vseries = filt.step(0.5, 0.3, 0.0, 100 * filt.tau)
    shared = (filt.c1 * 0.3 + filt.c2 * 0.5) / (filt.c1 + filt.c2)
    assert vctrl == pytest.approx(shared, abs=1e-9)
    assert vseries == pytest.approx(shared, abs=1e-9)


def test_current_into_the_filter_raises_vctrl():
    filt = loop.Filter.at()
    assert filt.step(0.35, 0.35, 20e-6, 1e-9)[0] > 0.35
    assert filt.step(0.35, 0.35, -20e-6, 1e-9)[0] < 0.35


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------
def test_oscillator_interpolates_log_frequency():
    osc = loop.Oscillator([0.0, 0.5, 1.0], {3: [1e9, 2e9, 4e9]})
    assert osc.freq(3, 0.25) == pytest.approx(np.sqrt(2) * 1e9, rel=1e-12)
    assert osc.freq(3, 0.75) == pytest.approx(np.sqrt(8) * 1e9, rel=1e-12)
    assert osc.freq(3, -0.2) == pytest.approx(1e9)
    assert osc.freq(3, 1.3) == pytest.approx(4e9)


def test_oscillator_gain_inside_and_at_the_ends():
    osc = loop.Oscillator([0.0, 0.5, 1.0], {0: [1e9, 2e9, 4e9]})
    slope = np.log(2) / 0.5
    for vctrl in (0.0, 0.25, 0.75, 1.0):
        assert osc.kvco(0, vctrl) / osc.freq(0, vctrl) == pytest.approx(slope, rel=5e-3)


def test_vctrl_for_round_trip():
    osc = loop.Oscillator.from_csv(CASES / "band_table_ss.csv")
    for band in (0, 7, 13, 15):
        for vctrl in np.linspace(0.02, 0.64, 9):
            assert osc.vctrl_for(band, osc.freq(band, vctrl)) == pytest.approx(vctrl, abs=1e-9)
    assert osc.vctrl_for(13, 10e9) is None
    assert osc.vctrl_for(13, 1e9) is None


def test_band_table_file_is_read():
    osc = loop.Oscillator.from_csv(CASES / "band_table_ss.csv")
    assert sorted(osc.table) == list(range(16))
    assert osc.vctrl == pytest.approx([0, 0.15, 0.25, 0.35, 0.45, 0.55, 0.665])
    assert osc.freq(13, 0.35) == pytest.approx(3.34395e9)


def test_band_table_file_round_trip(tmp_path):
    osc = loop.Oscillator.from_csv(CASES / "band_table_ss.csv")
    osc.to_csv(tmp_path / "table.csv", "round trip")
    again = loop.Oscillator.from_csv(tmp_path / "table.csv")
    assert (tmp_path / "table.csv").read_text().splitlines()[0] == "# round trip, GHz"
    assert again.vctrl == pytest.approx(osc.vctrl)
    for band in osc.table:
        assert again.table[band] == pytest.approx(osc.table[band], rel=1e-5)


def test_falling_band_has_no_control_voltage():
    osc = loop.Oscillator([0.0, 0.5, 1.0], {0: [1e9, 2e9, 1.5e9]})
    with pytest.raises(ValueError):
        osc.vctrl_for(0, 1.2e9)


@pytest.mark.parametrize("vctrl, table", [
    ([0.0, 0.35, 0.7], {}),
    ([0.0, 0.35, 0.7], {0: [1e9, 2e9]}),
    ([0.0, 0.35, 0.7], {0: [1e9, np.nan, 3e9]}),
    ([0.0, 0.35, 0.7], {0: [1e9, 0.0, 3e9]}),
    ([0.0, 0.7, 0.35], {0: [1e9, 2e9, 3e9]}),
])
def test_garbled_band_table_fails(vctrl, table):
    with pytest.raises(ValueError):
        loop.Oscillator(vctrl, table)


@pytest.mark.parametrize("text", [
    "",
    "# no table\n",
    "vctrl,0.0,0.35\n0,1.0,2.0\n",
    "band,0.0,0.35,0.7\n0,1.0,2.0\n",
    "band,0.0,0.35,0.7\n0,1.0,2.O,3.0\n",
    "band,0.0,0.35,0.7\n",
])
def test_garbled_band_table_file_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop.Oscillator.from_csv(path)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def test_pump_signs():
    pump = loop.Pump([0.0, 0.7], {1: [30e-6, 30e-6]}, {1: [10e-6, 10e-6]})
    assert pump.current(1, 0.35, True, False) == pytest.approx(30e-6)
    assert pump.current(1, 0.35, False, True) == pytest.approx(-10e-6)
    assert pump.current(1, 0.35, True, True) == pytest.approx(20e-6)
    assert pump.current(1, 0.35, False, False) == 0
    assert pump.mean(1, 0.35) == pytest.approx(20e-6)


def test_nominal_pump_scales_with_code():
    pump = loop.Pump.nominal()
    assert pump.current(4, 0.35, True, False) == pytest.approx(80e-6)
    assert pump.current(1, 0.35, False, True) == pytest.approx(-20e-6)
    assert pump.mean(0, 0.35) == 0


@pytest.mark.parametrize("up, down", [
    ({}, {}),
    ({1: [1e-6, 1e-6]}, {2: [1e-6, 1e-6]}),
    ({1: [1e-6, 1e-6, 1e-6]}, {1: [1e-6, 1e-6, 1e-6]}),
])
def test_garbled_pump_fails(up, down):
    with pytest.raises(ValueError):
        loop.Pump([0.0, 0.7], up, down)


# ----------------------------------------------------------------------------
# Large-signal loop
# ----------------------------------------------------------------------------
def step_parts(pump=None):
    return loop.Parts(straight_oscillator(), pump or loop.Pump.nominal(), loop.Filter.at(),
                      reset_delay=40e-12)


def test_late_divided_edge_charges_the_filter_by_its_lag():
    parts = step_parts()
    run = locked_loop(parts, 250e-12)
    filt = parts.filt
    before = filt.c1 * run.vseries + filt.c2 * run.vctrl
    run.advance(PERIOD / 2)
    after = filt.c1 * run.vseries + filt.c2 * run.vctrl
    assert after - before == pytest.approx(80e-6 * 250e-12, rel=0.02)
    assert run.vctrl > 0.35


def test_early_divided_edge_discharges_the_filter():
    parts = step_parts()
    run = locked_loop(parts, -250e-12)
    run.advance(PERIOD / 2)
    assert run.vctrl < 0.35


def test_phase_step_decays():
    parts = step_parts()
    run = locked_loop(parts, 250e-12)
    run.advance(600e-9)
    _, errors = loop.phase_errors(run.ref_edges, run.div_edges)
    # the ring speeds up during the first pulse, so the edge comes a little early
    assert errors[0] == pytest.approx(250e-12, abs=5e-12)
    assert np.max(np.abs(errors[-20:])) < 5e-12
    assert np.max(np.abs(errors[10:])) < 250e-12


def test_swapped_pump_runs_away():
    nominal = loop.Pump.nominal()
    swapped = loop.Pump(nominal.vctrl, {code: -values for code, values in nominal.up.items()},
                        {code: -values for code, values in nominal.down.items()})
    run = locked_loop(step_parts(swapped), 250e-12)
    run.advance(PERIOD / 2)
    assert run.vctrl < 0.35
    run.advance(6 * PERIOD)
    _, errors = loop.phase_errors(run.ref_edges, run.div_edges)
    assert np.all(np.diff(errors) > 0)
    assert errors[4] > 2 * errors[0]


def test_new_ratio_loads_at_the_next_divided_edge():
    parts = step_parts()
    parts.vmid = 0.35
    run = locked_loop(parts, 0.0)
    run.preset = True
    run.advance(PERIOD / 4)
    run.ratio = 13
    run.advance(4 * PERIOD)
    periods = np.diff(run.div_edges) * parts.oscillator.freq(0, 0.35)
    assert periods[0] == pytest.approx(12, abs=1e-6)
    assert periods[1] == pytest.approx(13, abs=1e-6)


def relock_parts(unit):
    osc = loop.Oscillator.from_csv(CASES / "band_table_ss.csv")
    return loop.Parts(osc, loop.Pump.nominal(0.665, unit), loop.Filter.at(1.2, 1.2),
                      reset_delay=50e-12, divider_delay=100e-12)


def test_relock_is_faster_with_twice_the_pump_current():
    single, run = loop.relock(relock_parts(20e-6), 13, 12, 13, 4, 1, stop=3e-6)
    double, _ = loop.relock(relock_parts(40e-6), 13, 12, 13, 4, 1, stop=3e-6)
    assert 64 * PERIOD <= double < single < 3e-6
    assert run.frequency() == pytest.approx(3.25e9, rel=1e-3)


def test_relock_outside_the_band_fails():
    with pytest.raises(ValueError):
        loop.relock(relock_parts(20e-6), 10, 12, 13, 4, 1)


# ----------------------------------------------------------------------------
# Step peak
# ----------------------------------------------------------------------------
def charged(filt, current, width):
    """vctrl's rise after a pump pulse of width from rest, from the circuit."""
    ctot = filt.c1 + filt.c2
    return (current * width / ctot
            + current * filt.tau * filt.c1 / (filt.c2 * ctot) * (1 - np.exp(-width / filt.tau)))


def test_frequency_peak_follows_a_pump_pulse():
    # A shallow band keeps the divided edge where it was started. Up and down
    # cancel through the reset delay, so the net pulse is the edge's lag.
    gain = 0.01
    parts = loop.Parts(straight_oscillator(gain=gain), loop.Pump.nominal(), loop.Filter.at(),
                       reset_delay=40e-12)
    run = locked_loop(parts, 300e-12)
    run.advance(PERIOD / 2)
    rise = charged(parts.filt, 80e-6, 300e-12)
    start = parts.oscillator.freq(0, 0.35)
    assert run.frequency_peak - start == pytest.approx(start * np.expm1(gain * rise), rel=0.01)
    assert run.peak_time == pytest.approx(300e-12, abs=2e-12)
    assert run.frequency() < run.frequency_peak


def test_down_pulse_leaves_the_peak_at_the_start():
    parts = step_parts()
    run = locked_loop(parts, -300e-12)
    start = run.frequency()
    run.advance(PERIOD / 2)
    assert run.frequency_peak == start
    assert run.frequency() < start


def test_step_peak_rises_with_the_fast_current():
    parts = relock_parts(20e-6)
    low, after, run = loop.step_peak(parts, 13, 12, 13, 2, 1)
    high, _, _ = loop.step_peak(parts, 13, 12, 13, 4, 1)
    assert 3.25e9 < low < high
    assert 24e-9 < after < 64 * PERIOD
    assert run.frequency() == pytest.approx(3.25e9, rel=1e-3)


def test_step_peak_holds_with_halved_pieces():
    parts = relock_parts(20e-6)
    peak, _, _ = loop.step_peak(parts, 13, 12, 13, 4, 1, stop=400e-9)
    halved, _, _ = loop.step_peak(parts, 13, 12, 13, 4, 1, stop=400e-9,
                                  max_piece=loop.MAX_PIECE / 2, idle_piece=loop.IDLE_PIECE / 2)
    assert halved == pytest.approx(peak, abs=1e6)


@pytest.mark.parametrize("band, stop, piece", [(16, 1.5e-6, loop.MAX_PIECE),
                                               (0, 1.5e-6, loop.MAX_PIECE),
                                               (13, 200e-9, loop.MAX_PIECE),
                                               (13, 1.5e-6, 0.0)])
def test_step_peak_without_its_inputs_fails(band, stop, piece):
    with pytest.raises(ValueError):
        loop.step_peak(relock_parts(20e-6), band, 12, 13, 4, 1, stop=stop, max_piece=piece)


def test_anchored_curve_passes_through_its_points():
    levels = [0.0, 0.35, 0.7]
    shape = [2.0e9, 2.4e9, 2.8e9]
    grid, freqs = bench.anchored_curve(levels, shape, [(0.35, 3.0e9), (0.5, 3.5e9)])
    assert list(grid) == [0.0, 0.35, 0.5, 0.7]
    assert freqs[1] == pytest.approx(3.0e9) and freqs[2] == pytest.approx(3.5e9)
    # held past the outer points: the shape times 1.25 below, 3.5 / f_shape(0.5) above
    assert freqs[0] == pytest.approx(2.5e9)
    above = 3.5e9 / np.exp(np.interp(0.5, levels, np.log(shape)))
    assert freqs[3] == pytest.approx(2.8e9 * above)


def test_anchored_curve_with_one_point_scales_the_shape():
    grid, freqs = bench.anchored_curve([0.0, 0.7], [2.0e9, 3.0e9], [(0.35, 5.0e9)])
    assert freqs / np.exp(np.interp(grid, [0.0, 0.7], np.log([2.0e9, 3.0e9]))) \
        == pytest.approx(np.full(3, 5.0e9 / np.sqrt(6.0e18)))


@pytest.mark.parametrize("levels, shape, points", [
    ([0.0, 0.7], [2.0e9, 3.0e9], []),
    ([0.0, 0.7], [2.0e9, 3.0e9], [(0.35, -1.0)]),
    ([0.0, 0.7], [2.0e9, 3.0e9], [(float("nan"), 2.5e9)]),
    ([0.7, 0.0], [2.0e9, 3.0e9], [(0.35, 2.5e9)]),
    ([0.0, 0.7], [2.0e9], [(0.35, 2.5e9)])])
def test_anchored_curve_without_its_inputs_fails(levels, shape, points):
    with pytest.raises(ValueError):
        bench.anchored_curve(levels, shape, points)


def test_step_band_takes_its_whole_curve_or_its_points():
    osc = loop.Oscillator([0.0, 0.35, 0.7], {10: [2.8e9, 3.2e9, 3.7e9]})
    centre = {8: 2.8e9, 10: 3.2e9}
    locks = {11: {"band": 8, "low": (0.28, 2.74e9), "high": (0.32, 2.78e9)},
             13: {"band": 10, "low": (0.37, 3.22e9), "high": (0.41, 3.28e9)}}
    steps = [{"band": 8, "kept": True}, {"band": 10, "kept": True}, {"band": 5, "kept": False}]
    curves = bench.step_curves(centre, osc, 10, locks, steps, 0.35)
    assert sorted(curves) == [8, 10]
    assert list(curves[10].table[10]) == [2.8e9, 3.2e9, 3.7e9]
    assert curves[8].freq(8, 0.28) == pytest.approx(2.74e9)
    assert curves[8].freq(8, 0.35) == pytest.approx(2.8e9)
    assert curves[8].freq(8, 0.7) == pytest.approx(3.7e9 * 2.8e9 / 3.2e9)


def step_records():
    return [{"ratio": 10, "new_ratio": 11, "kept": True, "gated": False, "peak": 2.85e9,
             "overshoot": 40.0},
            {"ratio": 11, "new_ratio": 12, "kept": True, "gated": False, "peak": 3.05e9,
             "overshoot": 20.0},
            {"ratio": 12, "new_ratio": 13, "kept": False, "gated": False},
            {"ratio": 14, "new_ratio": 15, "kept": True, "gated": True, "peak": 3.95e9,
             "overshoot": 80.0}]


def test_highest_step_in_either_order():
    for order in (step_records(), step_records()[::-1]):
        assert bench.highest_step(order, gated=False)["ratio"] == 11
        assert bench.highest_step(order, gated=False, key="overshoot")["ratio"] == 10
        assert bench.highest_step(order, gated=True)["ratio"] == 14
    assert bench.highest_step(step_records()[2:3], gated=False) is None


def test_step_runs_and_their_record(tmp_path):
    parts = relock_parts(20e-6)
    steps = [{"ratio": 12, "new_ratio": 13, "band": 13, "count": 64, "kept": True,
              "gated": False},
             {"ratio": 13, "new_ratio": 14, "band": 9, "count": 70, "kept": False,
              "gated": True}]
    records = bench.step_runs(parts, steps, {13: parts.oscillator})
    peak, _, _ = loop.step_peak(parts, 13, 12, 13, bench.FAST_CODE, bench.NARROW_CODE,
                                load_after=bench.LOAD_AFTER, stop=bench.STEP_STOP)
    assert records[0]["peak"] == peak
    assert records[0]["overshoot"] == pytest.approx((peak - 3.25e9) / 2.5e6)
    assert "peak" not in records[1]
    bench.write_steps(records, tmp_path / "steps.csv")
    lines = (tmp_path / "steps.csv").read_text().splitlines()
    assert lines[2].startswith("12,13,13,64,1,0,")
    assert float(lines[2].split(",")[6]) == pytest.approx(peak / 1e9, abs=1e-5)
    assert lines[3] == "13,14,9,70,0,1,,,,,"


# ----------------------------------------------------------------------------
# Bench: choices and worst picks
# ----------------------------------------------------------------------------
def test_relock_band_prefers_both_points_inside_the_span():
    vctrl = [0.0, 0.15, 0.55, 0.7]
    table = {4: [2.70e9, 2.90e9, 3.22e9, 3.40e9],    # 3.25 GHz past 0.55 V, nearest
             5: [2.85e9, 2.99e9, 3.60e9, 3.75e9],    # both inside
             6: [3.01e9, 3.10e9, 3.60e9, 3.80e9]}    # 3.0 GHz not held
    for order in (table, dict(reversed(list(table.items())))):
        osc = loop.Oscillator(vctrl, order)
        assert bench.relock_band(osc, 3.0e9, 3.25e9, 0.35) == 5
    without = loop.Oscillator(vctrl, {4: table[4], 6: table[6]})
    assert bench.relock_band(without, 3.0e9, 3.25e9, 0.35) == 4
    assert bench.relock_band(loop.Oscillator(vctrl, {6: table[6]}), 3.0e9, 3.25e9, 0.35) is None


def test_worst_picks_in_either_order():
    rows = [{"ratio": 8, "margin": 61.0, "ugb": 9e6}, {"ratio": 15, "margin": 57.5, "ugb": 12e6},
            {"ratio": 11, "margin": 59.0, "ugb": 7e6}]
    for order in (rows, rows[::-1]):
        assert bench.worst_margin(order)["ratio"] == 15
        assert bench.highest_bandwidth(order)["ratio"] == 15
        assert bench.lowest_bandwidth(order)["ratio"] == 11


# ----------------------------------------------------------------------------
# Bench: records of the block runs
# ----------------------------------------------------------------------------
def write_sweeps(folder, vdd=0.7, points=13, codes=(1, 4), bias=20e-6, drop=0.0):
    vctrl = np.linspace(0, vdd, points)
    for code in codes:
        for direction, sign in (("up", 1), ("down", -1)):
            current = sign * code * 20e-6 * np.ones(points)
            supply = bias * np.ones(points)
            supply[-1] *= 1 - drop
            np.savetxt(folder / f"{direction}_{code}.txt",
                       np.column_stack([vctrl, current, vctrl, supply]))


def test_pump_records_give_magnitudes(tmp_path):
    write_sweeps(tmp_path)
    pump = common.read_curves(tmp_path, (1, 4), 0.7, 13, 20e-6)
    assert pump.vctrl == pytest.approx(np.linspace(0, 0.7, 13))
    assert pump.current(4, 0.35, True, False) == pytest.approx(80e-6)
    assert pump.current(1, 0.35, False, True) == pytest.approx(-20e-6)
    assert pump.mean(0, 0.35) == 0


@pytest.mark.parametrize("change", ["short", "end", "bias", "garbled", "missing"])
def test_bad_pump_records_fail(tmp_path, change):
    write_sweeps(tmp_path, points=12 if change == "short" else 13,
                 vdd=0.68 if change == "end" else 0.7, drop=0.2 if change == "bias" else 0.0)
    if change == "garbled":
        (tmp_path / "down_4.txt").write_text("0 1e-5 0\nnan text\n")
    if change == "missing":
        (tmp_path / "up_1.txt").unlink()
    with pytest.raises((ngspice.SimulationError, ValueError)):
        common.read_curves(tmp_path, (1, 4), 0.7, 13, 20e-6)


def pulses(time_axis, starts, width, level=0.7):
    wave = np.zeros(time_axis.size)
    for start in starts:
        wave[(time_axis >= start) & (time_axis < start + width)] = level
    return wave


def test_reset_delay_from_in_phase_pulses():
    time_axis = np.arange(0, bench.PFD_STOP, 0.5e-12)
    waves = {"time": time_axis,
             "up": pulses(time_axis, [1.03e-9, 5.03e-9], 40e-12),
             "dn": pulses(time_axis, [1.03e-9, 5.03e-9], 44e-12)}
    figures = bench.reset_figures(waves, 0.7, stop=bench.PFD_STOP - 0.5e-12)
    assert figures["up"] == pytest.approx(40e-12, abs=1e-12)
    assert figures["down"] == pytest.approx(44e-12, abs=1e-12)
    assert figures["reset"] == pytest.approx(42e-12, abs=1e-12)


def test_detector_run_cut_short_or_missing_a_pulse_fails():
    time_axis = np.arange(0, bench.PFD_STOP, 0.5e-12)
    waves = {"time": time_axis, "up": pulses(time_axis, [1.03e-9], 40e-12),
             "dn": pulses(time_axis, [1.03e-9, 5.03e-9], 40e-12)}
    with pytest.raises(ngspice.SimulationError):
        bench.reset_figures(waves, 0.7, stop=bench.PFD_STOP - 0.5e-12)
    waves["up"] = waves["dn"]
    bench.reset_figures(waves, 0.7, stop=bench.PFD_STOP - 0.5e-12)
    with pytest.raises(ngspice.SimulationError):
        bench.reset_figures(waves, 0.7, stop=bench.PFD_STOP + 2e-9)


def divider_waves(delay, stop=bench.DIV_STOP, ratio=13):
    period = 1 / bench.DIV_HZ
    time_axis = np.arange(0, stop, 0.5e-12)
    fin = pulses(time_axis, np.arange(0.1e-9, stop, period), period / 2)
    div = pulses(time_axis, 0.1e-9 + delay + ratio * period * np.arange(1, 4), 1e-9)
    return {"time": time_axis, "fin": fin, "div": div}


def test_divider_delay_from_the_last_rising_input_edge():
    assert bench.divider_figures(divider_waves(80e-12), 0.7,
                                 stop=bench.DIV_STOP - 1e-12) == pytest.approx(80e-12, abs=1e-12)


def test_divider_run_cut_short_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.divider_figures(divider_waves(80e-12, stop=8e-9), 0.7)


def test_repeated_time_points_are_dropped(tmp_path):
    rows = np.array([[0, 0, 0, 1], [1e-12, 0.1, 1e-12, 1], [1e-12, 0.2, 1e-12, 2],
                     [2e-12, 0.3, 2e-12, 3]])
    np.savetxt(tmp_path / "run.txt", rows)
    waves = bench.read_transient(tmp_path / "run.txt", ["a", "b"])
    assert waves["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert waves["a"] == pytest.approx([0, 0.2, 0.3])


def test_corner_parameter_from_header_or_signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n")
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    assert common.corner_param(header, "rscale") == pytest.approx(1.2)
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.8")
    assert common.corner_param(header, "rscale") == pytest.approx(0.8)
    header.write_text(".param vdd=0.665\n")
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    with pytest.raises(ngspice.SimulationError):
        common.corner_param(header, "cscale")


def test_pump_stops_at_the_rails():
    pump = loop.Pump.nominal(vdd=0.7)
    assert pump.current(4, 0.69, True, False) == pytest.approx(4 * loop.PUMP_UNIT)
    assert pump.current(4, 0.70, True, False) == 0.0
    assert pump.current(4, 0.75, True, False) == 0.0
    assert pump.current(4, 0.70, False, True) == pytest.approx(-4 * loop.PUMP_UNIT)
    assert pump.current(4, 0.0, False, True) == 0.0
    assert pump.current(4, 0.0, True, False) == pytest.approx(4 * loop.PUMP_UNIT)
    assert pump.rails(0.9) == 0.7
    assert pump.rails(-0.1) == 0.0
    assert pump.rails(0.3) == 0.3


# ----------------------------------------------------------------------------
# Bench: lock points and relock curves from stepped levels
# ----------------------------------------------------------------------------
def straight_band(centre=3e9, gain=0.4, vmid=0.35):
    """measure() of a band whose ln f rises by gain a volt, and its call log."""
    calls = []

    def measure(band, levels, bounds, attempt):
        calls.append(list(levels))
        freqs = [centre * np.exp(gain * (level - vmid)) for level in levels]
        assert all(bound < freq for bound, freq in zip(bounds, freqs))
        return freqs

    return measure, calls


@pytest.mark.parametrize("guess", [0.35, 0.1, 0.6])
def test_lock_point_finds_the_target_and_gain(guess):
    measure, calls = straight_band()
    target = 3e9 * np.exp(0.4 * (0.42 - 0.35))
    lock = bench.lock_point(measure, 3, target, guess, 0.7,
                            lambda level: 3e9 * np.exp(0.38 * (level - 0.35)))
    assert lock["vctrl"] == pytest.approx(0.42, abs=1e-4)
    assert lock["gain"] == pytest.approx(0.4, rel=1e-6)
    assert lock["band"] == 3
    low, high = calls[-1]
    assert low <= 0.42 <= high and high - low == pytest.approx(2 * bench.GAIN_STEP)


def test_lock_point_outside_the_band_fails():
    measure, _ = straight_band()
    with pytest.raises(ValueError):
        bench.lock_point(measure, 3, 3e9 * 1.5, 0.35, 0.7, lambda level: 3e9)
    falling, _ = straight_band(gain=-0.4)
    with pytest.raises(ValueError):
        bench.lock_point(falling, 3, 3e9, 0.35, 0.7, lambda level: 3e9)


def test_relock_choice_stops_at_the_nearest_band_inside_the_span():
    vctrl = [0.0, 0.15, 0.55, 0.7]
    table = {4: [2.70e9, 2.90e9, 3.22e9, 3.40e9],    # 3.25 GHz past 0.55 V, nearest
             5: [2.85e9, 2.99e9, 3.60e9, 3.75e9],    # both inside
             6: [3.01e9, 3.10e9, 3.60e9, 3.80e9],    # 3.0 GHz not held
             7: [2.88e9, 2.95e9, 3.50e9, 3.60e9]}    # both inside, farther
    centre = {4: 3.10e9, 5: 3.20e9, 6: 3.30e9, 7: 3.45e9}
    for order in (list(table), list(table)[::-1]):
        measured = []

        def curve(band):
            measured.append(band)
            return table[band]

        band, osc = bench.relock_choice(centre, order, 3.0e9, 3.25e9, 0.35, vctrl, curve)
        assert band == 5
        assert measured == [4, 5]
        assert sorted(osc.table) == [4, 5]


def test_relock_choice_falls_back_to_a_band_holding_both():
    vctrl = [0.0, 0.15, 0.55, 0.7]
    table = {4: [2.70e9, 2.90e9, 3.22e9, 3.40e9], 6: [3.01e9, 3.10e9, 3.60e9, 3.80e9]}
    centre = {4: 3.10e9, 6: 3.30e9}
    band, osc = bench.relock_choice(centre, [6, 4], 3.0e9, 3.25e9, 0.35, vctrl, table.get)
    assert band == 4 and sorted(osc.table) == [4, 6]
    band, _ = bench.relock_choice({6: 3.3e9}, [6], 3.0e9, 3.25e9, 0.35, vctrl, table.get)
    assert band is None
    with pytest.raises(ValueError):
        bench.relock_choice(centre, [], 3.0e9, 3.25e9, 0.35, vctrl, table.get)


def test_curve_gains_over_the_span_and_the_whole_curve():
    vctrl = [0.0, 0.15, 0.35, 0.55, 0.7]
    gains = {2: [0.1, 0.3, 0.4, 0.5], 3: [0.2, 0.35, 0.45, 0.25]}
    table = {}
    for band, steps in gains.items():
        logs = np.concatenate([[0.0], np.cumsum(np.array(steps) * np.diff(vctrl))])
        table[band] = 3e9 * np.exp(logs)
    for order in (table, dict(reversed(list(table.items())))):
        osc = loop.Oscillator(vctrl, order)
        assert bench.curve_gains(osc, 0.0, 0.7) == pytest.approx((0.1, 0.5))
        assert bench.curve_gains(osc, 0.15, 0.55) == pytest.approx((0.3, 0.45))
    with pytest.raises(ValueError):
        bench.curve_gains(loop.Oscillator(vctrl, table), 0.2, 0.3)


def test_lock_rows_match_the_crossover():
    parts = loop.Parts(straight_oscillator(), loop.Pump.nominal(), loop.Filter.at())
    locks = {15: {"band": 9, "vctrl": 0.3, "gain": 0.4},
             8: {"band": 2, "vctrl": 0.5, "gain": 0.3}}
    rows = bench.lock_rows(parts, (1, 4), locks)
    assert [(row["ratio"], row["code"]) for row in rows] == [(8, 1), (8, 4), (15, 1), (15, 4)]
    for row in rows:
        target = row["ratio"] / PERIOD
        gain = locks[row["ratio"]]["gain"]
        ugb, margin = loop.crossover(20e-6 * row["code"], parts.filt, gain * target, row["ratio"])
        assert row["ugb"] == pytest.approx(ugb) and row["margin"] == pytest.approx(margin)
    with pytest.raises(ValueError):
        bench.lock_rows(parts, (4,), {})
