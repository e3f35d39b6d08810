# ----------------------------------------------------------------------------
# test_agreement.py : model runs against the loop bench's records
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop as bench  # noqa: E402
from model import loop  # noqa: E402

PERIOD = loop.REF_PERIOD


def parts(pump=None):
    vctrl = [0.0, 0.35, 0.7]
    osc = loop.Oscillator(vctrl, {13: [3.2e9, 3.75e9, 4.4e9]})
    return loop.Parts(osc, pump or loop.Pump.nominal(), loop.Filter.at(1.0, 1.0))


def swapped_pump():
    nominal = loop.Pump.nominal()
    return loop.Pump(nominal.vctrl, nominal.down, {code: -np.asarray(values) for code, values
                                                  in nominal.up.items()})


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
def test_identical_records_agree():
    times = PERIOD * np.arange(10)
    errors = np.linspace(-250e-12, 0, 10)
    assert loop.agreement_pct(times, errors, times, errors, 250e-12) == 0


def test_largest_gap_as_share_of_step():
    times = PERIOD * np.arange(10)
    errors = np.zeros(10)
    other = errors.copy()
    other[3] = 25e-12
    other[7] = -10e-12
    assert loop.agreement_pct(times, errors, times, other, 250e-12) == pytest.approx(10.0)
    assert loop.agreement_pct(times, other, times, errors, 250e-12) == pytest.approx(10.0)
    assert loop.agreement_pct(times, errors, times, other, -250e-12) == pytest.approx(10.0)


def test_cycles_paired_by_time():
    times = PERIOD * np.arange(10)
    shifted = times + 0.1 * PERIOD
    errors = np.arange(10) * 1e-12
    assert loop.agreement_pct(times, errors, shifted, errors, 1e-12) == 0
    with pytest.raises(ValueError):
        loop.agreement_pct(times, errors, times + 0.4 * PERIOD, errors, 1e-12)


@pytest.mark.parametrize("bad", [[], [np.nan] * 10, [0.0] * 9])
def test_garbled_record_fails(bad):
    times = PERIOD * np.arange(10)
    with pytest.raises(ValueError):
        loop.agreement_pct(times, np.zeros(10), times, np.asarray(bad), 250e-12)


# ----------------------------------------------------------------------------
# Model runs of the loop bench
# ----------------------------------------------------------------------------
def test_settling_start_and_decay():
    times, errors = bench.model_settling(parts(), 13, 0.35, 700e-9)
    assert errors[0] == pytest.approx(-bench.PHASE_STEP, abs=0.05e-12)
    assert times[0] == pytest.approx(bench.STANDIN_FIRST + bench.PHASE_STEP)
    assert np.max(np.abs(errors[-32:])) < 5e-12
    assert abs(errors[-1]) < abs(errors[-32])


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_model_covers_the_settling_run(monkeypatch, process):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    stop = bench.settling_cap()
    first_ref = bench.STANDIN_FIRST + bench.PHASE_STEP
    times, _ = bench.model_settling(parts(), 13, 0.35, stop)
    assert times.size == int((stop - first_ref) / PERIOD) + 1
    assert times[-1] == pytest.approx(first_ref + (times.size - 1) * PERIOD)


def test_gap_shrinks_with_the_right_sign():
    gap = bench.model_gap(parts(), 13, 0.35)
    assert gap.size == bench.SIGN_CYCLES
    assert gap[0] == pytest.approx(2 * bench.SIGN_STEP, abs=0.05e-12)
    assert 0 < gap[-1] < 0.8 * gap[0]


def test_gap_grows_with_the_sign_reversed():
    gap = bench.model_gap(parts(swapped_pump()), 13, 0.35)
    assert gap[-1] > 1.2 * gap[0]


def test_half_the_pump_shows_in_the_gap():
    half = loop.Pump.nominal(unit=loop.PUMP_UNIT / 2)
    full = bench.model_gap(parts(), 13, 0.35)
    slow = bench.model_gap(parts(half), 13, 0.35)
    shift = loop.agreement_pct(PERIOD * np.arange(full.size), full,
                               PERIOD * np.arange(slow.size), slow, 2 * bench.SIGN_STEP)
    assert shift > 10


def test_gear_schedule_must_start_at_zero():
    with pytest.raises(ValueError):
        loop.step_response(parts(), 13, 15, 0.35, 2e-9, 2.25e-9, 100e-9, [(1e-9, 4)])
