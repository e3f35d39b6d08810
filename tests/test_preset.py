# ----------------------------------------------------------------------------
# test_preset.py : known-answer tests of the preset figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import preset  # noqa: E402

NS = 1e-9
VDD = 0.7
VMID = 0.35
START = 10 * NS
FAST = 2 * NS               # vctrl through the preset gate
SLOW = 154 * NS             # series node through R1 and C1
HOLD = 64 * NS              # wait before counting
RELEASE = 1024 * NS         # preset hold of a band change


def waves(stop=1040 * NS, rail=VDD, fast=FAST, slow=SLOW, direction="rise"):
    """preset_en at START, vctrl and series decaying from rail to vmid."""
    time = np.linspace(0, stop, round(stop / (2e-3 * NS)) + 1)
    high, low = (VDD, 0.0) if direction == "rise" else (0.0, VDD)
    enable = np.interp(time, [0, START - 10e-12, START + 10e-12, stop], [low, low, high, high])
    since = np.clip(time - START, 0, None)
    return {
        "time": time,
        "preset_en": enable,
        "vctrl": VMID + (rail - VMID) * np.exp(-since / fast),
        "vmid": np.full(time.size, VMID),
        "series": VMID + (rail - VMID) * np.exp(-since / slow),
        "up": np.zeros(time.size),
        "dn": np.zeros(time.size),
    }


def test_exponential_settling_from_vdd():
    figures = preset.preset_figures(waves(), VDD)
    assert figures["settle"] == pytest.approx(FAST * np.log(0.35 / 5e-3), rel=1e-3)
    assert figures["error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["series"] == pytest.approx(0.35 * np.exp(-RELEASE / SLOW), rel=1e-3)
    assert figures["vmid"] == pytest.approx(VMID)


def test_exponential_settling_from_ground():
    figures = preset.preset_figures(waves(rail=0.0), VDD)
    assert figures["settle"] == pytest.approx(FAST * np.log(0.35 / 5e-3), rel=1e-3)
    assert figures["series"] == pytest.approx(0.35 * np.exp(-RELEASE / SLOW), rel=1e-3)


def test_error_after_the_hold():
    # a 16 ns decay leaves 0.35 exp(-4) after 64 ns and settles 4 ns later
    figures = preset.preset_figures(waves(fast=16 * NS), VDD)
    assert figures["error"] == pytest.approx(0.35 * np.exp(-4), rel=1e-3)
    assert figures["settle"] == pytest.approx(16 * NS * np.log(0.35 / 5e-3), rel=1e-3)


def test_settling_after_the_window_is_none():
    # a 20 ns decay reaches 5 mV 85 ns in, past the 72 ns window
    figures = preset.preset_figures(waves(fast=20 * NS), VDD)
    assert figures["settle"] is None
    assert figures["window"] == pytest.approx(72 * NS)


def test_settling_against_vmid_at_the_hold():
    # vmid drifting by 10 mV after the window moves neither settle nor error
    data = waves()
    drift = np.where(data["time"] > 200 * NS, 10e-3, 0.0)
    data["vmid"] = data["vmid"] + drift
    data["series"] = data["series"] + drift
    figures = preset.preset_figures(data, VDD)
    assert figures["settle"] == pytest.approx(FAST * np.log(0.35 / 5e-3), rel=1e-3)
    assert figures["error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["series"] == pytest.approx(0.35 * np.exp(-RELEASE / SLOW), rel=1e-3)


def test_series_error_at_the_release():
    # a 256 ns decay leaves 0.35 exp(-4) at release, not 0.35 exp(-0.25) at the hold
    figures = preset.preset_figures(waves(slow=256 * NS), VDD)
    assert figures["series"] == pytest.approx(0.35 * np.exp(-4), rel=1e-3)


def test_hold_and_release_in_either_order():
    data = waves(slow=256 * NS, fast=20 * NS)
    early = preset.preset_figures(data, VDD, hold=HOLD, release=RELEASE)
    late = preset.preset_figures(data, VDD, hold=800 * NS, release=HOLD)
    assert early["error"] == pytest.approx(0.35 * np.exp(-3.2), rel=1e-3)
    assert early["series"] == pytest.approx(0.35 * np.exp(-4), rel=1e-3)
    assert late["error"] == pytest.approx(0.35 * np.exp(-40), abs=1e-9)
    assert late["series"] == pytest.approx(0.35 * np.exp(-0.25), rel=1e-3)


def test_detector_pulses_are_counted():
    data = waves()
    data["up"] = np.where((data["time"] > 20 * NS) & (data["time"] < 20.1 * NS), VDD, 0.0)
    data["dn"] = np.where((data["time"] % (4 * NS)) > 3.9 * NS, VDD, 0.0)
    assert preset.preset_figures(waves(), VDD)["pulses"] == 0
    assert preset.preset_figures(data, VDD)["pulses"] == 1 + 260


def test_unsettled_run_gives_none():
    figures = preset.preset_figures(waves(fast=400 * NS), VDD)
    assert figures["settle"] is None


def test_falling_preset_fails():
    with pytest.raises(ValueError, match="rose 0 times"):
        preset.preset_figures(waves(direction="fall"), VDD)


def test_run_shorter_than_hold_fails():
    with pytest.raises(ValueError, match="before"):
        preset.preset_figures(waves(stop=60 * NS), VDD)


def test_run_shorter_than_release_fails():
    with pytest.raises(ValueError, match="before the 1024 ns"):
        preset.preset_figures(waves(stop=900 * NS), VDD)


def test_nan_fails():
    data = waves()
    data["vctrl"][1000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        preset.preset_figures(data, VDD)


def test_missing_wave_fails():
    data = waves()
    del data["series"]
    with pytest.raises(KeyError):
        preset.preset_figures(data, VDD)


@pytest.mark.parametrize("first, second", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_worst_either_order(first, second):
    results = {"a": {"settle": first}, "b": {"settle": second}}
    assert preset.worst(results, "settle") == (("a", first) if first > second else ("b", second))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_unsettled_is_worst(order):
    values = {"a": {"settle": None}, "b": {"settle": 9e-9}}
    results = {name: values[name] for name in order}
    assert preset.worst(results, "settle") == ("a", None)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        preset.worst({}, "settle")


def test_start_up_case_skips_the_release():
    figures = preset.preset_figures(waves(stop=90 * NS), VDD, release=None)
    assert figures["series"] is None
    assert figures["settle"] == pytest.approx(FAST * np.log(0.35 / 5e-3), rel=1e-3)
    with pytest.raises(ValueError, match="before the 72 ns"):
        preset.preset_figures(waves(stop=75 * NS), VDD, release=None)
    assert preset.run_after("wake_low") == pytest.approx(76 * NS)
    assert preset.run_after("settled_high") == pytest.approx(RELEASE + 12 * NS)
