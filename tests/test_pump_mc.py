# ----------------------------------------------------------------------------
# test_pump_mc.py : curve reading and worst pick of the seed runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump_mc  # noqa: E402
from model import ngspice  # noqa: E402


def write_curves(folder, peaks):
    """One curve a code, flat at 0.1 % with `peaks[code] = (vctrl, value)`."""
    for code in pump_mc.CODES:
        mismatch = np.full(pump_mc.VCTRL.size, 0.1)
        if code in peaks:
            vctrl, value = peaks[code]
            mismatch[np.argmin(np.abs(pump_mc.VCTRL - vctrl))] = value
        np.savetxt(folder / f"mismatch_code{code}", np.column_stack([pump_mc.VCTRL, mismatch]))


# -- one seed ----------------------------------------------------------------

def test_worst_point_of_a_seed(tmp_path):
    write_curves(tmp_path, {2: (0.175, 3.5), 6: (0.45, 1.25)})
    assert pump_mc.seed_worst(tmp_path, 3.5) == (pytest.approx(3.5), 2, pytest.approx(0.175))


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_larger_code_wins_either_way(tmp_path, first, second):
    write_curves(tmp_path, {first: (0.15, 4.0), second: (0.55, 2.0)})
    assert pump_mc.seed_worst(tmp_path, 4.0)[1:] == (first, pytest.approx(0.15))


def test_printed_worst_must_agree_with_curves(tmp_path):
    write_curves(tmp_path, {3: (0.3, 2.0)})
    with pytest.raises(ngspice.SimulationError, match="printed"):
        pump_mc.seed_worst(tmp_path, 4.0)


def test_missing_printed_worst_fails(tmp_path):
    write_curves(tmp_path, {3: (0.3, 2.0)})
    with pytest.raises(ngspice.SimulationError, match="no mismatch_pct"):
        pump_mc.seed_worst(tmp_path, None)


def test_missing_code_fails(tmp_path):
    write_curves(tmp_path, {})
    (tmp_path / "mismatch_code5").unlink()
    with pytest.raises(ngspice.SimulationError, match="missing"):
        pump_mc.seed_worst(tmp_path, 0.1)


@pytest.mark.parametrize("text", [
    "0.15 1.0\n0.175 oops\n",
    "0.15 1.0 2.0\n",
    "",
])
def test_garbled_curve_fails(tmp_path, text):
    (tmp_path / "curve").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        pump_mc.read_curve(tmp_path / "curve")


def test_curve_on_another_sweep_fails(tmp_path):
    np.savetxt(tmp_path / "curve", np.column_stack([pump_mc.VCTRL + 0.05,
                                                    np.ones(pump_mc.VCTRL.size)]))
    with pytest.raises(ngspice.SimulationError, match="sweep"):
        pump_mc.read_curve(tmp_path / "curve")


def test_nan_curve_fails(tmp_path):
    mismatch = np.ones(pump_mc.VCTRL.size)
    mismatch[4] = np.nan
    np.savetxt(tmp_path / "curve", np.column_stack([pump_mc.VCTRL, mismatch]))
    with pytest.raises(ngspice.SimulationError, match="finite"):
        pump_mc.read_curve(tmp_path / "curve")


# -- over seeds --------------------------------------------------------------

@pytest.mark.parametrize("results, seed", [
    ({1: (2.0, 1, 0.15), 2: (7.5, 4, 0.5)}, 2),
    ({1: (7.5, 4, 0.5), 2: (2.0, 1, 0.15)}, 1),
])
def test_worst_seed_either_order(results, seed):
    assert pump_mc.overall_worst(results) == (seed, results[seed])


def test_tie_keeps_the_lower_seed():
    assert pump_mc.overall_worst({4: (3.0, 2, 0.2), 3: (3.0, 5, 0.4)})[0] == 3


def test_no_seed_fails():
    with pytest.raises(ngspice.SimulationError):
        pump_mc.overall_worst({})


# -- deck --------------------------------------------------------------------

def test_seed_goes_ahead_of_the_header():
    deck = pump_mc.seed_deck(pump_mc.PUMP_DECK.read_text(), "head.spice", "cells.spice", 7)
    lines = deck.splitlines()
    assert lines.index(".option seed=7") < lines.index(".include head.spice")
    assert lines.index(".include head.spice") < lines.index(".param mm=1")
    assert "$ROOT" not in deck
    assert deck.index(ngspice.DONE) < deck.index(".endc")


def test_deck_without_title_fails():
    with pytest.raises(ngspice.SimulationError, match="title"):
        pump_mc.seed_deck(".include x.sp\n.control\n.endc\n", "h", "c", 1)


def test_seed_deck_keeps_only_the_up_and_down_sweeps():
    deck = pump_mc.seed_deck(pump_mc.PUMP_DECK.read_text(), "head.spice", "cells.spice", 7)
    control = deck[deck.index(".control"):]
    assert control.count("dc vout") == 2
    assert "wrdata mismatch_code$code error" in control
    assert "xcp.dummy" not in control
    assert "pump_power_uw" not in control
    assert control.index(pump_mc.PRINTED) < control.index(ngspice.DONE)
    assert pump_mc.SOLVER in deck.splitlines()


def test_pump_deck_without_idle_sweep_fails():
    text = pump_mc.PUMP_DECK.read_text().replace("* Dummy tracking is read", "* Dummy check")
    with pytest.raises(ngspice.SimulationError, match="idle"):
        pump_mc.seed_deck(text, "h", "c", 1)


def test_pump_deck_without_printed_mismatch_fails():
    text = pump_mc.PUMP_DECK.read_text().replace('echo "mismatch_pct', 'echo "worst_pct')
    with pytest.raises(ngspice.SimulationError, match="printed"):
        pump_mc.seed_deck(text, "h", "c", 1)
