# ----------------------------------------------------------------------------
# test_vco.py : points, figures and band table of the oscillator bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
import vco  # noqa: E402
from model import loop, ngspice  # noqa: E402

VDD = 0.7


def ladder(low_first=True, bands=4):
    """Bands of 20 % span stepping by 15 %, so adjacent ones overlap by 25 %."""
    table = {}
    for band in range(bands):
        base = 1.8e9 * 1.15 ** band
        table[band] = [base, base * 1.1, base * 1.2]
    return [0.15, 0.35, 0.55], table


# ----------------------------------------------------------------------------
# Control points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("given, whole", [(None, False), ("", False), ("0", False),
                                          ("1", True)])
def test_table_switch(monkeypatch, given, whole):
    if given is None:
        monkeypatch.delenv(vco.TABLE_SWITCH, raising=False)
    else:
        monkeypatch.setenv(vco.TABLE_SWITCH, given)
    assert vco.table_mode() is whole


@pytest.mark.parametrize("given", ["yes", "2", " 1"])
def test_garbled_table_switch_fails(monkeypatch, given):
    monkeypatch.setenv(vco.TABLE_SWITCH, given)
    with pytest.raises(ValueError):
        vco.table_mode()


def test_table_takes_every_point_to_vdd():
    assert vco.table_points(VDD) == [0.0, 0.15, 0.25, 0.35, 0.45, 0.55, VDD]


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------
def test_guides_climb_the_bands():
    assert vco.guide(0, 0.15) is None
    assert vco.guide(0, 0.55) == (0, 0.15)
    assert vco.guide(1, 0.15) == (0, 0.15)
    assert vco.guide(7, 0.55) == (6, 0.55)


def test_rounds_run_each_point_once_after_its_guide():
    order = vco.rounds(range(16), [0.15, 0.55])
    assert order[0] == [(0, 0.15)]
    assert order[1] == [(0, 0.55), (1, 0.15)]
    assert order[-1] == [(15, 0.55)]
    assert len(order) == 17
    seen = set()
    for points in order:
        for point in points:
            assert vco.guide(*point) is None or vco.guide(*point) in seen
        seen.update(points)
    assert seen == {(band, value) for band in range(16) for value in (0.15, 0.55)}


def test_rounds_without_a_first_point_fail():
    with pytest.raises(ValueError):
        vco.rounds(range(16), [0.25, 0.55])


def test_run_length_known_answer():
    # five periods of 250 ps, and of 1/3 ns rounded up to a whole picosecond
    assert vco.stop_after(4e9) == pytest.approx(1.25e-9, abs=1e-15)
    assert vco.stop_after(3e9) == pytest.approx(1.667e-9, abs=1e-15)
    assert vco.stop_after(2e9) == pytest.approx(2 * vco.stop_after(4e9))


@pytest.mark.parametrize("freq", [0.0, -1e9, float("nan")])
def test_run_length_without_a_frequency_fails(freq):
    with pytest.raises(ValueError):
        vco.stop_after(freq)


def ring_waves(periods, stop, first=0.25e-9, step=1e-12):
    """Square wave whose rising edges follow the given periods, bias flat."""
    rises = first + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0.0, stop, step)
    out = np.zeros(time.size)
    for rise, period in zip(rises, list(periods) + [periods[-1]]):
        out[(time >= rise) & (time < rise + 0.5 * period)] = VDD
    waves = {"time": time, "out": out}
    for name in common.SENSED:
        waves[name] = np.full(time.size, 20e-6)
    return waves


def test_edge_figures_count_four_periods_and_cancel_the_alternation():
    # periods alternate by 0.2 %, and a slower fifth period must be left out
    periods = [0.4995e-9, 0.5005e-9] * 2 + [0.6e-9, 0.6e-9]
    final = {name: 20e-6 for name in common.SENSED}
    freq, drift, share = vco.edge_figures(ring_waves(periods, 3.5e-9), VDD, final, 3.4e-9)
    assert freq == pytest.approx(2e9, rel=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-3)
    assert share == pytest.approx(1.0)


@pytest.mark.parametrize("first, last, sign", [(0.5e-9, 0.51e-9, -1), (0.51e-9, 0.5e-9, 1)])
def test_edge_figures_drift_sign(first, last, sign):
    periods = [first, first, last, last]
    final = {name: 20e-6 for name in common.SENSED}
    _, drift, _ = vco.edge_figures(ring_waves(periods, 2.4e-9), VDD, final, 2.3e-9)
    assert drift == pytest.approx(sign * 0.0198, rel=0.05)


def test_edge_figures_take_the_bias_share_at_the_first_counted_edge():
    waves = ring_waves([0.5e-9] * 4, 2.4e-9)
    final = {name: 20e-6 for name in common.SENSED}
    waves[common.SENSED[1]] = 20e-6 * (0.9 + waves["time"] / 10e-9)
    _, _, share = vco.edge_figures(waves, VDD, final, 2.3e-9)
    # first rising edge at 0.25 ns
    assert share == pytest.approx(0.925, abs=2e-4)


def test_edge_figures_with_too_few_edges_fail():
    final = {name: 20e-6 for name in common.SENSED}
    with pytest.raises(ValueError):
        vco.edge_figures(ring_waves([0.5e-9] * 3, 2.0e-9), VDD, final, 1.9e-9)


def test_edge_figures_of_a_run_cut_short_fail():
    final = {name: 20e-6 for name in common.SENSED}
    with pytest.raises(ValueError):
        vco.edge_figures(ring_waves([0.5e-9] * 4, 2.4e-9), VDD, final, 3.0e-9)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_figures_known_answer():
    vctrl, table = ladder()
    result = vco.figures(vctrl, table)
    assert result["fmin_ghz"] == pytest.approx(1.8)
    assert result["fmax_ghz"] == pytest.approx(1.8 * 1.15 ** 3 * 1.2)
    assert result["overlap_min_pct"] == pytest.approx(100 * (1.2 - 1.15) / 0.2)
    assert result["span_min_pct"] == pytest.approx(100 * 0.2 / 1.1)
    assert result["band02_f015_ghz"] == pytest.approx(1.8 * 1.15 ** 2)
    assert result["band02_f055_ghz"] == pytest.approx(1.8 * 1.15 ** 2 * 1.2)
    assert not any(name.startswith("kvco") or "f035" in name for name in result)


def test_figures_take_the_edges_from_a_two_point_table():
    vctrl, table = ladder()
    edges = {band: [values[0], values[2]] for band, values in table.items()}
    assert vco.figures([0.15, 0.55], edges) == pytest.approx(vco.figures(vctrl, table))


@pytest.mark.parametrize("narrow", [0, 2])
def test_figures_find_the_least_overlap_in_either_place(narrow):
    vctrl, table = ladder()
    # band narrow + 1 starts higher, so its overlap with band narrow shrinks to 10 %
    low, high = table[narrow][0], table[narrow][2]
    shift = (low + 0.9 * (high - low)) / table[narrow + 1][0]
    table[narrow + 1] = [value * shift for value in table[narrow + 1]]
    assert vco.figures(vctrl, table)["overlap_min_pct"] == pytest.approx(10.0)


def test_figures_without_an_edge_fail():
    vctrl, table = ladder()
    with pytest.raises(ValueError):
        vco.figures([0.15, 0.35, 0.5], table)


@pytest.mark.parametrize("drifts, shares, expected", [
    ([0.001, -0.003, 0.002], [0.999, 0.995, 0.998], (0.3, 99.5)),
    ([-0.001, 0.003, -0.002], [0.995, 0.999, 0.998], (0.3, 99.5)),
])
def test_start_figures_take_the_worst_point(drifts, shares, expected):
    details = {(band, 0.15): pair for band, pair in enumerate(zip(drifts, shares))}
    assert vco.start_figures(details) == pytest.approx(expected)


def test_start_figures_without_points_fail():
    with pytest.raises(ValueError):
        vco.start_figures({})


def test_band_table_runs_every_band_at_every_point(monkeypatch):
    asked = []

    def fake_split(header, netlist, folder, points, start, details=None):
        asked.extend(points)
        return {(band, value): 1e9 * (2 + band + value) for band, value in points}

    monkeypatch.setattr(common, "run_split", fake_split)
    vctrl = vco.table_points(VDD)
    _, table = vco.band_table("header", "netlist", "folder", None, vctrl)
    assert len(asked) == 112 and len(set(asked)) == 112
    assert table[15] == pytest.approx([1e9 * (17 + value) for value in vctrl])


# ----------------------------------------------------------------------------
# Band table file
# ----------------------------------------------------------------------------
def write_point(folder, band, vctrl, freq, stop=6e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    out = np.where((time * freq) % 1.0 < 0.5, 0.0, VDD)
    current = np.full(time.size, 20e-6)
    data = np.column_stack([time, out, time, current, time, current])
    np.savetxt(Path(folder) / common.data_name(band, vctrl), data)


def fake_run(folder, vctrl, skip=None):
    (folder / "part0").mkdir(parents=True)
    (folder / "header.spice").write_text(f".param vdd = {VDD}\n")
    for band in common.BANDS:
        for value in vctrl:
            if (band, value) != skip:
                write_point(folder / "part0", band, value, (2.0 + 0.1 * band + value) * 1e9)


def test_table_file_known_answer(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    vctrl = vco.table_points(VDD)
    run = tmp_path / "tt"
    fake_run(run, vctrl)
    vco.write_table(run, tmp_path / "table.csv")
    osc = loop.Oscillator.from_csv(tmp_path / "table.csv")
    assert list(osc.vctrl) == pytest.approx(vctrl)
    for band in (0, 15):
        for value in vctrl:
            assert osc.freq(band, value) == pytest.approx((2.0 + 0.1 * band + value) * 1e9,
                                                          rel=1e-3)


def test_table_file_of_window_edges_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run = tmp_path / "tt"
    fake_run(run, [0.15, 0.55])
    with pytest.raises(ngspice.SimulationError):
        vco.write_table(run, tmp_path / "table.csv")


def test_table_file_with_a_missing_point_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run = tmp_path / "tt"
    fake_run(run, vco.table_points(VDD), skip=(7, 0.55))
    with pytest.raises(ngspice.SimulationError):
        vco.write_table(run, tmp_path / "table.csv")
