# ----------------------------------------------------------------------------
# test_bands.py : band choice, keep test and gate of the logic
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from model import bands


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def test_count_is_whole_edges_over_the_window():
    # 2.99 GHz over 64 cycles of 4 ns at N = 12 is 63.79 edges
    assert bands.table_counts({9: 2.99e9}, 12) == {9: 63}
    assert bands.table_counts({9: 2.99e9}, 6) == {9: 127}
    assert bands.table_counts({15: 6.2e9}, 1) == {15: bands.COUNT_MAX}


@pytest.mark.parametrize("centre, ratio", [({}, 12), ({3: -2e9}, 12), ({3: float("nan")}, 12),
                                           ({3: 2e9}, 0), ({3: 2e9}, 12.5), ({3: 2e9}, "12")])
def test_garbled_table_fails(centre, ratio):
    with pytest.raises(ValueError):
        bands.table_counts(centre, ratio)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def test_nearest_band_wins_in_either_order():
    counts = {7: 60, 8: 65, 9: 70}
    for order in (counts, dict(reversed(list(counts.items())))):
        assert bands.choose_band(order, 12, 12) == 8
        assert bands.choose_band(order, 12, 12, reserve=0) == 8


def test_reserve_charges_the_band_below():
    # band 9 is 12 below 768 and band 10 is 24 above it
    counts = {9: 63, 10: 66}
    assert bands.choose_band(counts, 12, 12) == 10
    assert bands.choose_band(counts, 12, 12, reserve=0) == 9
    assert bands.choose_band(dict(reversed(list(counts.items()))), 12, 12, reserve=0) == 9


def test_reserve_charges_a_band_far_above():
    # at N = 15 band 15 is 4 counts above (60) and band 14 2 below (30 + 45);
    # charged as well, band 15 weighs 105
    counts = {14: 62, 15: 68}
    for order in (counts, dict(reversed(list(counts.items())))):
        assert bands.choose_band(order, 15, 15) == 14
        assert bands.choose_band(order, 15, 15, reserve=4) == 15


def test_far_band_below_in_the_scan_loses_as_well():
    # codes swapped, so the charged band is scanned first
    counts = {5: 68, 6: 62}
    for order in (counts, dict(reversed(list(counts.items())))):
        assert bands.choose_band(order, 15, 15) == 6
        assert bands.choose_band(order, 15, 15, reserve=5) == 5


def test_band_exactly_the_reserve_above_is_not_charged():
    # 3 counts above (45) against 2 below (30 + 45)
    counts = {14: 62, 15: 67}
    for order in (counts, dict(reversed(list(counts.items())))):
        assert bands.choose_band(order, 15, 15) == 15


def test_far_band_alone_is_still_taken():
    assert bands.choose_band({15: 70}, 15, 15) == 15
    assert bands.choose_band({15: 72}, 15, 15) is None


def test_far_charge_on_a_table_counted_at_another_ratio():
    # counted at N = 8 for 12: 104 is 64 above 768, over the reserve of 36,
    # and 92 is 32 below (68 charged); 100 is 32 above, under it, and wins
    assert bands.choose_band({4: 92, 5: 104}, 8, 12) == 4
    assert bands.choose_band({4: 92, 5: 100}, 8, 12) == 5


def test_lower_band_wins_a_tie():
    assert bands.choose_band({5: 66, 3: 66}, 12, 12) == 3


def test_no_band_within_half_a_span():
    # 7 counts a unit of N is 84 at N = 12: 57 and 71 lie 84 away, both
    # charged, so the lower band wins the tie
    assert bands.choose_band({2: 57, 3: 71}, 12, 12) == 2
    assert bands.choose_band({3: 71}, 12, 12) == 3
    assert bands.choose_band({2: 57, 3: 71}, 12, 12, reserve=0) == 2
    assert bands.choose_band({2: 56, 3: 72}, 12, 12) is None


def test_table_counted_at_another_ratio():
    # counted at N = 8, band 4 reads 96 (768 of 768 for N = 12)
    assert bands.choose_band({3: 90, 4: 96, 5: 102}, 8, 12) == 4


# ----------------------------------------------------------------------------
# Keep test and gate
# ----------------------------------------------------------------------------
def test_keep_charges_one_count_of_the_table():
    # 12 to 13 from a count of 63: 76 away, 88 with the count, four times
    # that against 24 x 13
    assert not bands.keeps(63, 12, 13)
    assert bands.keeps(63, 12, 13, limit=28)
    # 11 to 12 from 65: 53 away, 64 with the count, 256 against 288
    assert bands.keeps(65, 11, 12)
    assert not bands.keeps(65, 11, 12, limit=20)
    # 15 to 14 from 121 counted at N = 8: 72 away, 80 with the count, 320
    # against 336
    assert bands.keeps(121, 8, 14)
    assert not bands.keeps(121, 8, 14, limit=22)


def test_keep_is_symmetric_about_the_target():
    assert bands.keeps(64 + 5, 12, 12) == bands.keeps(64 - 5, 12, 12)
    assert bands.keeps(60, 12, 12) and not bands.keeps(58, 12, 12)


def test_gate_closes_for_steps_up_into_the_top_ratios():
    assert bands.gated(13, 14) and bands.gated(14, 15)
    assert not bands.gated(12, 13)
    assert not bands.gated(15, 14)


@pytest.mark.parametrize("count, ratio, target", [(63, 0, 13), (63, 12, 13.0), (63, True, 13)])
def test_garbled_keep_fails(count, ratio, target):
    with pytest.raises(ValueError):
        bands.keeps(count, ratio, target)


def test_steps_follow_the_search_and_the_keep_test():
    centre = {7: 2.614e9, 8: 2.819e9, 9: 2.992e9, 10: 3.193e9, 11: 3.420e9, 12: 3.716e9}
    steps = {step["ratio"]: step for step in bands.steps_up(centre, range(10, 16))}
    assert sorted(steps) == [10, 11, 12, 13, 14]
    assert [steps[ratio]["band"] for ratio in range(10, 15)] == [7, 8, 9, 11, 12]
    assert [steps[ratio]["kept"] for ratio in range(10, 15)] == [True, True, False, True, True]
    assert [steps[ratio]["gated"] for ratio in range(10, 15)] == [False, False, False, True, True]
    assert steps[12]["count"] == 63


def test_step_without_a_band_is_not_kept():
    steps = bands.steps_up({0: 2.0e9}, [8, 9, 12, 13])
    assert [(step["ratio"], step["band"], step["kept"]) for step in steps] == \
        [(8, 0, False), (12, None, False)]


def test_reset_values_are_those_of_the_registers():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "naiad_regs.sv").read_text()
    resets = {name: int(value) for name, value in
              re.findall(r"^\s*(\w+)\s*<=\s*8'd(\d+);", text, re.MULTILINE)}
    assert resets["span_half"] == bands.SPAN_HALF
    assert resets["reserve"] == bands.DRIFT_RESERVE
    assert resets["keep_limit"] == bands.KEEP_LIMIT
    assert resets["gate_ratio"] == bands.GATE_RATIO
