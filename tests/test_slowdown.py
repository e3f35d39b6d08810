# ----------------------------------------------------------------------------
# test_slowdown.py : band coverage and fast gear of a slowed ring
# ----------------------------------------------------------------------------
import math
import shutil

import pytest

from model import bands, loop, slowdown

POINTS = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
GAIN   = 0.45               # Kvco/f of every synthetic band
STEP   = 1.06               # ratio of neighbouring bands
BASE   = {"tt": 1.80e9, "ss": 1.60e9, "ff": 1.90e9}   # band 0 at 0.35 V


def synthetic(base, gain=GAIN, step=STEP, vdd=0.70, count=16):
    vctrl = [0.0, 0.15, 0.25, 0.35, 0.45, 0.55, vdd]
    table = {band: [base * step ** band * math.exp(gain * (value - 0.35)) for value in vctrl]
             for band in range(count)}
    return loop.Oscillator(vctrl, table)


def top(corner):
    return BASE[corner] * STEP ** 15 * math.exp(GAIN * 0.2)


def write_cases(folder, tables):
    for corner, osc in tables.items():
        osc.to_csv(folder / f"band_table_{corner}.csv", f"synthetic table at {corner}")


@pytest.fixture
def tables():
    return {corner: synthetic(BASE[corner], vdd=POINTS[corner]) for corner in slowdown.CORNERS}


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------
def test_least_slowdown_is_the_slowest_top_band(tables):
    edges = {corner: slowdown.window_edges(osc) for corner, osc in tables.items()}
    window = slowdown.slowdown_window(edges, 2.0e9, 3.75e9, 10.0)
    assert window["limiting"] == "ss"
    assert window["k_least"] == pytest.approx(3.75e9 / top("ss"), rel=1e-9)
    assert window["k_most"] == pytest.approx(2.0e9 / (BASE["ff"] * math.exp(-GAIN * 0.2)),
                                             rel=1e-9)
    assert window["ceiling"] == "ff"

    # the overlap is a share of the band's own span, whatever k
    span = math.exp(GAIN * 0.2) - math.exp(-GAIN * 0.2)
    overlap = 100 * (math.exp(GAIN * 0.2) - STEP * math.exp(-GAIN * 0.2)) / span
    assert window["corners"]["tt"]["overlap"] == pytest.approx(overlap, rel=1e-9)


def test_limit_found_in_either_corner_order(tables):
    edges = {corner: slowdown.window_edges(osc) for corner, osc in tables.items()}
    for order in (edges, dict(reversed(list(edges.items())))):
        window = slowdown.slowdown_window(order, 2.0e9, 3.75e9, 10.0)
        assert window["limiting"] == "ss"
        assert window["ceiling"] == "ff"


def test_coverage_holds_just_above_the_limit_only(tables):
    edges = {corner: slowdown.window_edges(osc) for corner, osc in tables.items()}
    window = slowdown.slowdown_window(edges, 2.0e9, 3.75e9, 10.0)
    k = window["k_least"]
    assert all(slowdown.covers(bank, k * (1 + 1e-9), 2.0e9, 3.75e9, 10.0)
               for bank in edges.values())
    assert not slowdown.covers(edges["ss"], k * (1 - 1e-6), 2.0e9, 3.75e9, 10.0)
    assert slowdown.covers(edges["tt"], k * (1 - 1e-6), 2.0e9, 3.75e9, 10.0)
    assert not slowdown.covers(edges["ff"], window["k_most"] * 1.001, 2.0e9, 3.75e9, 10.0)


def test_thin_overlap_leaves_no_slowdown():
    # steps of 18 % against spans of 19.7 % leave 8.7 % of overlap
    edges = {"tt": slowdown.window_edges(synthetic(1.8e9, gain=0.45, step=1.18))}
    window = slowdown.slowdown_window(edges, 2.0e9, 3.75e9, 10.0)
    assert window["corners"]["tt"]["overlap"] == pytest.approx(8.73, abs=0.01)
    assert window["k_least"] is None
    assert slowdown.slowdown_window(edges, 2.0e9, 3.75e9, 8.0)["k_least"] is not None


def test_no_corner_fails():
    with pytest.raises(ValueError):
        slowdown.slowdown_window({}, 2.0e9, 3.75e9, 10.0)


# ----------------------------------------------------------------------------
# Lock points
# ----------------------------------------------------------------------------
def test_lock_gain_and_voltage_of_an_exponential_band():
    osc = synthetic(1.8e9)
    for k in (1.0, 0.8, 0.5):
        locks = slowdown.lock_points(osc, k, 0.35)
        centre = {band: k * osc.freq(band, 0.35) for band in osc.table}
        for ratio, lock in locks.items():
            target = ratio * slowdown.REF_HZ
            assert lock["band"] == bands.choose_band(bands.table_counts(centre, ratio),
                                                     ratio, ratio)
            if lock["band"] is None:
                continue
            expected = 0.35 + math.log(target / (k * osc.freq(lock["band"], 0.35))) / GAIN
            if 0 <= expected <= 0.70:
                assert lock["vctrl"] == pytest.approx(expected, abs=1e-6)
                assert lock["gain"] == pytest.approx(GAIN, rel=1e-6)
            else:
                assert lock["vctrl"] is None


def test_halved_ring_moves_the_lock_by_ln2_over_the_gain():
    osc = synthetic(1.8e9, step=1.03, count=40)
    fast = slowdown.lock_points(osc, 1.0, 0.35, ratios=[12])[12]
    slow = slowdown.lock_points(osc, 0.5, 0.35, ratios=[12])[12]
    assert slow["band"] > fast["band"]
    shift = math.log(osc.freq(slow["band"], 0.35) / osc.freq(fast["band"], 0.35)) / GAIN
    assert slow["vctrl"] - fast["vctrl"] == pytest.approx(math.log(2) / GAIN - shift, abs=1e-6)


def test_fast_gear_is_the_models_crossover():
    osc = synthetic(1.8e9)
    lock = slowdown.lock_points(osc, 0.9, 0.35, ratios=[12])[12]
    run = slowdown.ModelRun(0.35, 80e-6)
    result = slowdown.fast_gear(lock, run, 1.2, 1.2)
    ugb, margin = loop.crossover(80e-6, loop.Filter.at(1.2, 1.2), GAIN * 3e9, 12)
    assert result["ugb"] == pytest.approx(ugb, rel=1e-6)
    assert result["margin"] == pytest.approx(margin, rel=1e-6)
    doubled = slowdown.fast_gear(lock, slowdown.ModelRun(0.35, 160e-6), 1.2, 1.2)
    assert doubled["ugb"] > 1.5 * result["ugb"]


def test_pump_curve_taken_at_the_lock_point():
    osc = synthetic(1.8e9)
    lock = slowdown.lock_points(osc, 0.9, 0.35, ratios=[12])[12]
    pump = loop.Pump([0.0, 0.7], {slowdown.FAST_CODE: [0.0, 140e-6]},
                     {slowdown.FAST_CODE: [0.0, 140e-6]})
    result = slowdown.fast_gear(lock, slowdown.ModelRun(0.35, 1e-6, pump), 1.0, 1.0)
    assert result["icp"] == pytest.approx(200e-6 * lock["vctrl"], rel=1e-9)


def test_least_gain_counts_lock_points_inside_the_window_only():
    osc = synthetic(1.8e9)
    result = slowdown.corner_locks(osc, 0.9, slowdown.ModelRun(0.35, 80e-6), 1.0, 1.0,
                                   span=(0.30, 0.40))
    inside = [lock for lock in result["locks"].values() if lock.get("inside")]
    assert inside and result["outside"]
    assert result["least"]["gain"] == min(lock["gain"] for lock in inside)
    assert all(0.30 <= lock["vctrl"] <= 0.40 for lock in inside)


# ----------------------------------------------------------------------------
# Remedies
# ----------------------------------------------------------------------------
def test_current_lift_lands_on_the_window(tables):
    edges = {corner: slowdown.window_edges(osc) for corner, osc in tables.items()}
    window = slowdown.slowdown_window(edges, 2.0e9, 3.75e9, 10.0)
    low, high = slowdown.current_lift(window, 0.5)
    assert low == pytest.approx(2 * window["k_least"], rel=1e-12)
    assert high == pytest.approx(2 * window["k_most"], rel=1e-12)


def test_lifted_power_scales_the_ring_share_only():
    assert slowdown.lifted_power(1.0, 4e-3, 1e-3) == pytest.approx(4e-3)
    assert slowdown.lifted_power(2.0, 4e-3, 1e-3) == pytest.approx(7e-3)
    with pytest.raises(ValueError):
        slowdown.lifted_power(1.25, 1e-3, 2e-3)


def test_stretched_bank_reaches_the_top_at_the_limiting_corner(tables):
    stretch, overlaps = slowdown.bank_stretch(tables, "ss", 0.8, 3.75e9)
    assert stretch > 1
    edges = slowdown.window_edges(slowdown.stretched(tables["ss"], stretch))
    assert 0.8 * edges[15][1] == pytest.approx(3.75e9, rel=1e-9)
    assert edges[0] == pytest.approx(slowdown.window_edges(tables["ss"])[0], rel=1e-12)
    assert set(overlaps) == set(tables)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_committed_tables_limit_at_the_slow_corner():
    limits = slowdown.read_limits()
    edges = {corner: slowdown.window_edges(
        slowdown.read_table(slowdown.CASES / f"band_table_{corner}.csv",
                            limits["corners"][corner]["vdd"])) for corner in slowdown.CORNERS}
    window = slowdown.slowdown_window(edges, limits["low"], limits["high"], limits["overlap"])
    assert window["limiting"] == "ss"
    assert window["k_least"] == pytest.approx(3.75 / edges["ss"][15][1] * 1e9, rel=1e-12)


def test_main_reports_the_synthetic_bank(tables, tmp_path, capsys):
    write_cases(tmp_path, tables)
    assert slowdown.main(["--cases", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "k_least_corner = ss" in printed
    k_least = float(printed.split("k_least = ")[1].split()[0])
    assert k_least == pytest.approx(3.75e9 / top("ss"), rel=1e-4)


def test_missing_table_fails(tables, tmp_path, capsys):
    write_cases(tmp_path, tables)
    (tmp_path / "band_table_ff.csv").unlink()
    assert slowdown.main(["--cases", str(tmp_path)]) == 1
    assert "band_table_ff.csv" in capsys.readouterr().err


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("band,", "code,"),
    lambda text: text.replace(",0.5500,", ",0.5400,"),
    lambda text: text.rsplit(",", 1)[0] + "\n",
    lambda text: text.replace("\n3,", "\n3,x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("7,")),
    lambda text: "",
])
def test_garbled_table_fails(tables, tmp_path, garble):
    write_cases(tmp_path, tables)
    path = tmp_path / "band_table_tt.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError):
        slowdown.read_table(path, 0.70)
    assert slowdown.main(["--cases", str(tmp_path)]) == 1


def test_table_of_another_corner_fails(tmp_path):
    shutil.copy(slowdown.CASES / "band_table_ss.csv", tmp_path / "band_table_tt.csv")
    with pytest.raises(ValueError):
        slowdown.read_table(tmp_path / "band_table_tt.csv", 0.70)


def test_falling_band_fails(tmp_path):
    osc = synthetic(1.8e9)
    osc.table[4] = osc.table[4][::-1].copy()
    osc.to_csv(tmp_path / "band_table_tt.csv", "falling band")
    with pytest.raises(ValueError):
        slowdown.read_table(tmp_path / "band_table_tt.csv", 0.70)


def test_command_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_bench.py: no jitter estimate at tt\nvmid_v = 0.3496\n"
                   "icp_fast_ua = 82.037\nicp_narrow_ua = 20.514\n")
    assert slowdown.read_log(log, ("vmid_v", "icp_fast_ua")) == {"vmid_v": 0.3496,
                                                                 "icp_fast_ua": 82.037}
    for text in ("vmid_v = 0.3496\n", "vmid_v = 0.3496\nicp_fast_ua = n/a\n",
                 "vmid_v = 0.3496\nicp_fast_ua = nan\n"):
        log.write_text(text)
        with pytest.raises(ValueError):
            slowdown.read_log(log, ("vmid_v", "icp_fast_ua"))


def test_pump_file(tmp_path):
    path = tmp_path / "pump.csv"
    path.write_text("# pump\nvctrl_v,up4,down4\n0.0,10.0,12.0\n0.7,30.0,34.0\n")
    pump = slowdown.read_pump(path)
    assert pump.mean(4, 0.35) == pytest.approx(21.5e-6)
    for text in ("# pump\nvctrl_v,up1,down1\n0.0,1,1\n0.7,2,2\n",
                 "# pump\nvctrl_v,up4,down4\n0.0,10.0\n0.7,30.0,34.0\n",
                 "0.0,10.0,12.0\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            slowdown.read_pump(path)


def test_limits_without_a_row_fail(tmp_path):
    text = slowdown.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "range_high"', 'name = "range_top"'))
    with pytest.raises(ValueError):
        slowdown.read_limits(path)
    path.write_text(text.replace('name = "ff"', 'name = "fs"'))
    with pytest.raises(ValueError):
        slowdown.read_limits(path)


def test_span_gain_of_an_exponential_band():
    osc = synthetic(1.8e9)
    present, needed = slowdown.span_gain(osc, 0.5, 2 * osc.freq(15, 0.55), 0.35)
    assert present == pytest.approx(GAIN, rel=1e-9)
    assert needed == pytest.approx(GAIN + math.log(4) / 0.2, rel=1e-9)


def test_window_edges_need_the_windows_columns():
    osc = loop.Oscillator([0.0, 0.2, 0.5, 0.7], {0: [1e9, 1.1e9, 1.2e9, 1.3e9],
                                                 1: [1.1e9, 1.2e9, 1.3e9, 1.4e9]})
    with pytest.raises(ValueError):
        slowdown.window_edges(osc)
