# ----------------------------------------------------------------------------
# test_logic_reference.py : reference schedule of the logic bench
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (str(ROOT), str(ROOT / "tb")):
    if folder not in sys.path:
        sys.path.insert(0, folder)

import harness  # noqa: E402

T = harness.REF_PERIOD


# ----------------------------------------------------------------------------
# Rising edges
# ----------------------------------------------------------------------------
def test_plain_reference_rises_every_period():
    reference = harness.Reference()
    assert reference.next_rise(0.0) == pytest.approx(T)
    assert reference.next_rise(7 * T) == pytest.approx(8 * T)
    assert reference.next_rise(7.5 * T) == pytest.approx(8 * T)
    assert reference.plain(100 * T)


def test_stop_skips_its_rises():
    reference = harness.Reference()
    reference.stop(10 * T, 20 * T)
    assert reference.next_rise(8 * T) == pytest.approx(9 * T)
    assert reference.next_rise(9 * T) == pytest.approx(30 * T)
    assert reference.next_rise(30 * T) == pytest.approx(31 * T)
    assert reference.missing(10 * T) and reference.missing(29 * T)
    assert not reference.missing(9 * T) and not reference.missing(30 * T)
    assert not reference.plain(10 * T) and reference.plain(40 * T)


def test_runt_is_one_extra_rise():
    reference = harness.Reference()
    reference.runt(20.25 * T)
    assert reference.next_rise(20 * T) == pytest.approx(20.25 * T)
    assert reference.next_rise(20.25 * T) == pytest.approx(21 * T)


@pytest.mark.parametrize("phase, expected", [
    (0.25, [(0.0, 1), (0.25 * T - harness.RUNT_WIDTH, 0), (0.25 * T, 1), (0.5 * T, 0)]),
    (0.5, [(0.0, 1), (0.5 * T - harness.RUNT_WIDTH, 0), (0.5 * T, 1),
           (0.5 * T + harness.RUNT_WIDTH, 0)]),
    (0.75, [(0.0, 1), (0.5 * T, 0), (0.75 * T, 1), (0.75 * T + harness.RUNT_WIDTH, 0)]),
])
def test_runt_level_changes(phase, expected):
    reference = harness.Reference()
    start = 40 * T
    reference.runt(start + phase * T)
    moves, level = [], 0
    for time, value in reference.changes(start):
        if value != level:
            moves.append((time - start, value))
            level = value
    assert len(moves) == len(expected)
    for (time, value), (want_time, want_value) in zip(moves, expected):
        assert time == pytest.approx(want_time, abs=1e-15) and value == want_value
    # one more rise than a plain period
    assert sum(1 for _, value in moves if value) == 2


def test_stopped_period_stays_low():
    reference = harness.Reference()
    reference.stop(5 * T, 3 * T)
    assert all(value == 0 for _, value in reference.changes(6 * T))


# ----------------------------------------------------------------------------
# Divided edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("stop", [10 * T, 10.5 * T])
def test_added_edge_lies_half_a_period_away(stop):
    source = harness.DirectSource()
    source.pd = False
    first = source.advance(stop)
    source.add_edge()
    second = source.advance(20.5 * T)
    # 20 edges on the grid from T to 20 T, and one more
    assert len(first) + len(second) == 21
    edges = first + second
    gaps = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    assert gaps[0] == pytest.approx(T / 2) and gaps[1] == pytest.approx(T / 2)
    assert gaps[2] == pytest.approx(T)


# ----------------------------------------------------------------------------
# Constants held to the RTL
# ----------------------------------------------------------------------------
def rtl_value(name, file):
    text = (ROOT / "rtl" / file).read_text()
    found = re.findall(rf"localparam\s+(?:int|logic\s*\[[^\]]*\])\s+{name}\s*=\s*(?:\d+'d)?(\d+);",
                       text)
    assert len(found) == 1, f"no single {name} in {file}"
    return int(found[0])


def test_watchdog_count_is_that_of_the_rtl():
    assert harness.QUIET_CYCLES == rtl_value("QUIET", "naiad_ref_watchdog.sv")


def test_preset_floor_is_the_reset_hold():
    assert harness.PRESET_LENGTH - 1 == rtl_value("PRESET_FLOOR", "naiad_regs.sv")


def test_missing_constant_fails():
    with pytest.raises(AssertionError):
        rtl_value("NOKIT", "naiad_regs.sv")
