# ----------------------------------------------------------------------------
# test_offset.py : known-answer tests of the static phase error terms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import offset

T = 4e-9
PS = 1e-12
C = 22.37e-12
DRIFT_PER_PS = 20e-6 * PS / C      # filter move a cycle for 1 ps of 20 uA


def pairs(starts, width):
    """(rises, falls) of pulses high for width from each start."""
    starts = np.asarray(starts)
    return starts, starts + width


def low_pairs(starts, width):
    """(rises, falls) of pulses low for width from each start."""
    starts = np.asarray(starts)
    return starts + width, starts


# -- charge_offset -----------------------------------------------------------

def test_up_charge_settles_the_divided_clock_early():
    assert offset.charge_offset(DRIFT_PER_PS, C, 20e-6) == pytest.approx(-1 * PS)
    assert offset.charge_offset(-2 * DRIFT_PER_PS, C, 20e-6) == pytest.approx(2 * PS)


@pytest.mark.parametrize("drift, capacitance, current", [
    (float("nan"), C, 20e-6), (1e-6, 0.0, 20e-6), (1e-6, C, -20e-6), (1e-6, C, "x"),
])
def test_garbled_charge_input_fails(drift, capacitance, current):
    with pytest.raises((ValueError, TypeError)):
        offset.charge_offset(drift, capacitance, current)


# -- skew and pulse_width ----------------------------------------------------

def test_skew_is_second_minus_first_in_both_orders():
    first = 1e-9 + T * np.arange(4)
    assert offset.skew(first, first + 3 * PS, T) == pytest.approx(3 * PS)
    assert offset.skew(first + 3 * PS, first, T) == pytest.approx(-3 * PS)


def test_skew_fails_on_a_lost_edge_or_an_empty_list():
    first = 1e-9 + T * np.arange(4)
    with pytest.raises(ValueError):
        offset.skew(first[:1], first + 3 * PS, T)
    with pytest.raises(ValueError):
        offset.skew([], first, T)


def test_pulse_width_reads_the_asserted_phase():
    rises, falls = pairs(1e-9 + T * np.arange(4), 40 * PS)
    assert offset.pulse_width(rises, falls, True) == pytest.approx(40 * PS)
    assert offset.pulse_width(rises, falls, False) == pytest.approx(T - 40 * PS)


def test_pulse_width_fails_without_a_whole_pulse_or_on_lost_edges():
    with pytest.raises(ValueError):
        offset.pulse_width([1e-9], [], True)
    with pytest.raises(ValueError):
        offset.pulse_width([1e-9, 2e-9], [1.5e-9, 1.6e-9], True)


# -- detector, drivers and their terms ---------------------------------------

def chain_edges(phase=-7 * PS):
    """Edges of a detector and pump with known delays, four cycles."""
    ref = 1e-9 + T * np.arange(4)
    div = ref + phase
    ref_inv, fb_inv = ref + 3 * PS, div + 4 * PS
    upb_fall, dn_rise = ref_inv + 25 * PS, fb_inv + 23 * PS
    reset = np.maximum(upb_fall, dn_rise) + 30 * PS
    upb_rise, dn_fall = reset + 21 * PS, reset + 20 * PS
    return {
        "ref": pairs(ref, T / 2), "div": pairs(div, T / 2),
        "ref_inv": low_pairs(ref_inv, T / 2), "fb_inv": low_pairs(fb_inv, T / 2),
        "upb": (upb_rise, upb_fall), "dn": (dn_rise, dn_fall),
        "upb_gate": (upb_rise + 12 * PS, upb_fall + 10 * PS),
        "dn_gate": (dn_rise + 12 * PS, dn_fall + 13 * PS),
        "up_gate": (upb_fall + 11 * PS, upb_rise + 9 * PS),
        "dnb_gate": (dn_fall + 11 * PS, dn_rise + 12.5 * PS),
        "reset_n": (reset + 60 * PS, reset),
    }


def test_path_terms_have_their_known_values_and_signs():
    paths = offset.delays(chain_edges(), T)
    terms = offset.path_terms(paths)
    assert paths["phase"] == pytest.approx(-7 * PS)
    assert terms["input"] == pytest.approx(-1 * PS)
    assert terms["detector_set"] == pytest.approx(2 * PS)
    assert terms["detector_release"] == pytest.approx(-1 * PS)
    assert terms["drivers"] == pytest.approx(-1 * PS)


@pytest.mark.parametrize("phase", [-7 * PS, 5 * PS])
def test_terms_add_up_to_the_phase(phase):
    paths = offset.delays(chain_edges(phase), T)
    terms = offset.path_terms(paths)
    assert sum(terms.values()) == pytest.approx(paths["phase"], abs=1e-15)


def test_delays_fail_on_a_missing_node():
    edges = chain_edges()
    del edges["reset_n"]
    with pytest.raises(KeyError):
        offset.delays(edges, T)


# -- pump timing --------------------------------------------------------------

def test_gate_timing_is_measured_from_the_down_switch():
    timing = offset.gate_timing(chain_edges(), T)
    assert timing["dn_gate"][0] == 0.0
    # up starts 3 + 25 + 10 ps after ref, dn 7 ps early + 4 + 23 + 12 ps
    assert timing["upb_gate"][0] == pytest.approx(38 * PS - 32 * PS)
    assert timing["dnb_gate"][0] == pytest.approx(0.5 * PS)


def test_source_timing_puts_each_gate_where_wanted():
    anchor = 2e-9
    delays = {"up": (19 * PS, 17 * PS), "upb": (17 * PS, 20 * PS),
              "dn": (18 * PS, 18.5 * PS), "dnb": (18.2 * PS, 18 * PS)}
    target = {"up_gate": (9 * PS, 44 * PS), "upb_gate": (7 * PS, 46 * PS),
              "dn_gate": (0.0, 45 * PS), "dnb_gate": (0.2 * PS, 44.3 * PS)}
    sources = offset.source_timing(target, delays, anchor)
    for name, (gate, _) in offset.SWITCHES.items():
        got = tuple(source + delay - anchor for source, delay in zip(sources[name], delays[name]))
        assert got == pytest.approx(target[gate], abs=1e-16)


def test_retimed_moves_a_late_gate_earlier():
    timing = {name: (2e-9, 2.04e-9) for name in offset.SWITCHES}
    target = {gate: (0.0, 40 * PS) for gate, _ in offset.SWITCHES.values()}
    measured = dict(target, up_gate=(0.0, 40.1 * PS))
    moved = offset.retimed(timing, target, measured)
    assert moved["up"][1] == pytest.approx(2.04e-9 - 0.1 * PS)
    assert moved["upb"] == pytest.approx(timing["upb"])


@pytest.mark.parametrize("late, early", [(0.3, -0.1), (-0.1, 0.3), (-0.3, 0.1)])
def test_timing_error_takes_the_worst_in_either_order(late, early):
    target = {"a": (0.0, 40 * PS), "b": (1 * PS, 41 * PS)}
    measured = {"a": (late * PS, 40 * PS), "b": (1 * PS, (41 + early) * PS)}
    assert offset.timing_error(target, measured) == pytest.approx(0.3 * PS)


# -- pump terms --------------------------------------------------------------

def pump_runs():
    return {"aligned": (-1 * DRIFT_PER_PS, 2 * PS),
            "skew": (-0.5 * DRIFT_PER_PS, -7 * PS),
            "lock": (1 * DRIFT_PER_PS, -7 * PS)}


def test_pump_terms_have_their_known_values():
    terms = offset.pump_terms(pump_runs(), -0.1 * DRIFT_PER_PS, 40 * PS, 20e-6, 20e-6, C)
    assert terms["current"] == pytest.approx(20e-6)
    assert terms["pump_aligned"] == pytest.approx(3 * PS)
    assert terms["pump_leakage"] == pytest.approx(0.1 * PS)
    assert terms["pump_mismatch"] == pytest.approx(0.0)
    assert terms["pump_switching"] == pytest.approx(2.9 * PS)
    assert terms["pump_skew"] == pytest.approx(-9.5 * PS)
    assert terms["dummy_timing"] == pytest.approx(-1.5 * PS)


@pytest.mark.parametrize("up, down, expected", [(20.2e-6, 19.8e-6, -0.8), (19.8e-6, 20.2e-6, 0.8)])
def test_a_stronger_up_current_settles_early(up, down, expected):
    terms = offset.pump_terms(pump_runs(), 0.0, 40 * PS, up, down, C)
    assert terms["pump_mismatch"] == pytest.approx(expected * PS)
    assert terms["pump_mismatch"] + terms["pump_switching"] == pytest.approx(3 * PS)


def test_pump_terms_fail_on_a_missing_run_or_current():
    runs = pump_runs()
    del runs["lock"]
    with pytest.raises(ValueError):
        offset.pump_terms(runs, 0.0, 40 * PS, 20e-6, 20e-6, C)
    with pytest.raises(ValueError):
        offset.pump_terms(pump_runs(), 0.0, 40 * PS, 0.0, 20e-6, C)


# -- balance search -----------------------------------------------------------

@pytest.mark.parametrize("trials", [
    [(-4 * PS, -3 * DRIFT_PER_PS), (4 * PS, 5 * DRIFT_PER_PS)],
    [(4 * PS, 5 * DRIFT_PER_PS), (-4 * PS, -3 * DRIFT_PER_PS)],
])
def test_secant_finds_the_balance(trials):
    balance, slope = offset.secant(trials, 100 * PS)
    assert balance == pytest.approx(-1 * PS)
    assert slope == pytest.approx(DRIFT_PER_PS / PS)


@pytest.mark.parametrize("trials", [
    [(-4 * PS, 3e-6), (4 * PS, -5e-6)],
    [(-4 * PS, 3e-6), (4 * PS, 3e-6)],
    [(-4 * PS, -1e-6), (4 * PS, -0.99e-6)],
    [(-4 * PS, 3e-6)],
])
def test_secant_rejects_a_wrong_sign_no_slope_a_far_balance_or_one_trial(trials):
    with pytest.raises(ValueError):
        offset.secant(trials, 100 * PS)
