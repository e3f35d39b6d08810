# ----------------------------------------------------------------------------
# test_logic.py : result files of the logic bench
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="start_up/corner=tt/ratio=8" classname="test_naiad_logic" time="1.8"/>
    <testcase name="ratio_steps" classname="test_naiad_logic" time="5.3">
      <failure message="2 of 30 checks failed"/>
    </testcase>
    <testcase name="band_counts" classname="test_naiad_logic" time="0.7">
      <skipped/>
    </testcase>
    <testcase name="loss_of_lock" classname="test_naiad_logic" time="0.1">
      <error message="Traceback"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def record(test, checks=10, failed=0, lock=0):
    return {"test": test, "checks": checks, "failed": failed, "lock_in_band_change": lock}


def write_records(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))
    return path


# -- results.xml -------------------------------------------------------------

def test_results_status(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = logic.read_results(path)
    assert cases == {
        "test_naiad_logic.start_up/corner=tt/ratio=8": "pass",
        "test_naiad_logic.ratio_steps": "fail",
        "test_naiad_logic.band_counts": "skip",
        "test_naiad_logic.loss_of_lock": "fail",
    }


def test_results_missing(tmp_path):
    with pytest.raises(ValueError, match="no results file"):
        logic.read_results(tmp_path / "results.xml")


def test_results_garbled(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(ValueError, match="not readable"):
        logic.read_results(path)


def test_results_without_testcases(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(ValueError, match="no testcases"):
        logic.read_results(path)


# -- check records -----------------------------------------------------------

def test_records_read(tmp_path):
    path = write_records(tmp_path / "checks.jsonl", [record("a", 12, 2, 3), record("b", 5)])
    records = logic.read_checks(path)
    assert [(item["test"], item["checks"], item["failed"]) for item in records] == \
        [("a", 12, 2), ("b", 5, 0)]


def test_records_missing(tmp_path):
    with pytest.raises(ValueError, match="no check records"):
        logic.read_checks(tmp_path / "checks.jsonl")


def test_records_empty(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no check records"):
        logic.read_checks(path)


@pytest.mark.parametrize("line", [
    '{"test": "a", "checks": 3, "failed": 0',
    '{"test": "a", "checks": 3, "failed": 0}',
    '{"test": "a", "checks": 3, "failed": "0", "lock_in_band_change": 0}',
    '{"test": "a", "checks": 3, "failed": 4, "lock_in_band_change": 0}',
    '{"test": "a", "checks": 3, "failed": 0, "lock_in_band_change": -1}',
    '[1, 2]',
])
def test_records_garbled(tmp_path, line):
    path = tmp_path / "checks.jsonl"
    path.write_text(json.dumps(record("ok")) + "\n" + line + "\n")
    with pytest.raises(ValueError):
        logic.read_checks(path)


# -- tally -------------------------------------------------------------------

def cases_of(names, failed=()):
    return {f"m.{name}": ("fail" if name in failed else "pass") for name in names}


def test_tally_clean():
    names = ["a", "b"]
    assert logic.tally(cases_of(names), [record("a", 7), record("b", 5)], names) == (0, 0, 12)


def test_tally_counts_failed_checks_and_lock_cycles():
    names = ["a", "b"]
    records = [record("a", 7, 2, 4), record("b", 5, 1, 1)]
    failures, lock, checks = logic.tally(cases_of(names, failed=names), records, names)
    assert (failures, lock, checks) == (3, 5, 12)


def test_tally_order_does_not_matter():
    names = ["a", "b"]
    records = [record("a", 7, 2, 4), record("b", 5, 0, 1)]
    forward = logic.tally(cases_of(names, failed=["a"]), records, names)
    backward = logic.tally(cases_of(names[::-1], failed=["a"]), records[::-1], names)
    assert forward == backward == (2, 5, 12)


def test_tally_missing_record_fails():
    names = ["a", "b"]
    failures, _, _ = logic.tally(cases_of(names, failed=["b"]), [record("a")], names)
    assert failures == 2


def test_tally_crash_without_failed_check_fails():
    names = ["a", "b"]
    failures, _, _ = logic.tally(cases_of(names, failed=["b"]), [record("a"), record("b")], names)
    assert failures == 1


def test_tally_skip_and_short_run_fail():
    names = ["a", "b", "c"]
    cases = {"m.a": "pass", "m.b": "skip"}
    failures, _, _ = logic.tally(cases, [record("a"), record("b")], names)
    assert failures == 1 + 1 + 1


def test_tally_repeated_or_unknown_record_fails():
    names = ["a"]
    failures, _, _ = logic.tally(cases_of(names), [record("a"), record("a"), record("z")], names)
    assert failures == 2


# -- random event runs -------------------------------------------------------

def run_record(test, checks=100, events=60, misses=()):
    item = record(test, checks)
    item.update(events=events, sequence_checks=checks, misses=list(misses))
    return item


def miss(seed, event, invariant):
    return {"seed": seed, "event": event, "invariant": invariant, "text": "cycle 10"}


def test_sequence_figures_add_runs_only():
    records = [record("start_up", 40),
               run_record("random_sequence_seed_1", 300, 60, [miss(1, 7, "lock_windows")]),
               run_record("random_sequence_seed_2", 500, 60)]
    checks, events, misses = logic.sequence_figures(records)
    assert (checks, events) == (800, 120)
    assert misses == [miss(1, 7, "lock_windows")]
    assert logic.sequence_figures(records[::-1])[:2] == (800, 120)


def test_sequence_misses_do_not_count_as_failures():
    names = ["random_sequence_seed_1"]
    records = [run_record(names[0], 300, 60, [miss(1, 7, "lock_windows")])]
    assert logic.tally(cases_of(names), records, names)[0] == 0


@pytest.mark.parametrize("change", [
    {"events": "60"},
    {"sequence_checks": -1},
    {"misses": [{"seed": 1, "event": 2}]},
    {"misses": "none"},
])
def test_sequence_figures_garbled(change):
    item = run_record("random_sequence_seed_1")
    item.update(change)
    with pytest.raises(ValueError):
        logic.sequence_figures([item])


# -- reset test output -------------------------------------------------------

def test_reset_log_read():
    text = "reset_samples = 2320\nunknown_after_reset = 3\nreset_test_complete\n"
    assert logic.read_reset_log(text) == 3


def test_reset_log_cut_short():
    with pytest.raises(ValueError, match="did not run"):
        logic.read_reset_log("reset_samples = 10\nunknown_after_reset = 0\n")


@pytest.mark.parametrize("text", [
    "reset_test_complete\n",
    "unknown_after_reset = x\nreset_test_complete\n",
    "unknown_after_reset = 0\nunknown_after_reset = 0\nreset_test_complete\n",
])
def test_reset_log_garbled(text):
    with pytest.raises(ValueError):
        logic.read_reset_log(text)


# ----------------------------------------------------------------------------
# Groups of cocotb tests run side by side
# ----------------------------------------------------------------------------
def cocotb_tests():
    import ast

    names = []
    for module in logic.TEST_MODULES:
        tree = ast.parse((Path(__file__).resolve().parents[1] / "tb" / f"{module}.py")
                         .read_text())
        for node in tree.body:
            if isinstance(node, ast.AsyncFunctionDef) and any(
                    "cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list):
                names.append(node.name)
    return names


def test_every_cocotb_test_is_in_one_group():
    grouped = [name for group in logic.GROUPS for name in group]
    assert sorted(grouped) == sorted(cocotb_tests())
    assert len(grouped) == len(set(grouped))


def test_group_filter_takes_the_named_tests_and_their_parameters():
    import re

    pattern = re.compile(logic.group_filter(("start_up", "band_drift")))
    assert pattern.search("test_naiad_logic.start_up/corner=tt/ratio=8")
    assert pattern.search("test_naiad_logic.band_drift/reserve=3")
    assert pattern.search("test_naiad_logic.start_up")
    for other in ("test_naiad_logic.band_counts", "test_naiad_logic.start_up_late",
                  "test_naiad_logic.ratio_steps"):
        assert not pattern.search(other)


def test_empty_group_fails():
    with pytest.raises(ValueError):
        logic.group_filter(())


# ----------------------------------------------------------------------------
# Look-ups of the bench's model, and the keep rule
# ----------------------------------------------------------------------------
def bench_modules():
    root = Path(__file__).resolve().parents[1]
    for folder in (str(root), str(root / "tb")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import harness
    import test_naiad_logic

    return harness, test_naiad_logic


def test_fast_oscillator_matches_the_table():
    harness, _ = bench_modules()
    from model.loop import Oscillator

    plain = Oscillator.from_csv(harness.table_path("ss"))
    fast = harness.oscillator_at("ss")
    for band in (0, 7, 15):
        for vctrl in (-0.1, 0.0, 0.07, 0.15, 0.3499, 0.35, 0.5, 0.6650, 0.9):
            assert fast.freq(band, vctrl) == pytest.approx(plain.freq(band, vctrl), rel=1e-12)
    # between two points the frequency is geometric, not arithmetic
    low, high = plain.freq(3, 0.25), plain.freq(3, 0.35)
    assert fast.freq(3, 0.30) == pytest.approx((low * high) ** 0.5, rel=1e-12)


def test_scaled_oscillator_stays_fast():
    harness, _ = bench_modules()
    fast = harness.oscillator_at("tt")
    slow = harness.scaled(fast, 0.92)
    assert isinstance(slow, harness.FastOscillator)
    assert slow.freq(9, 0.7) == pytest.approx(0.92 * fast.freq(9, 0.7), rel=1e-12)


def test_fast_pump_matches_the_nominal_pump():
    harness, _ = bench_modules()
    from model.loop import Pump

    plain, fast = Pump.nominal(vdd=0.7), harness.FastPump.nominal(vdd=0.7)
    for code in (1, 4):
        for vctrl in (-0.05, 0.0, 0.2, 0.7, 0.75):
            for up, down in ((1, 0), (0, 1), (1, 1), (0, 0)):
                assert fast.current(code, vctrl, up, down) == plain.current(code, vctrl, up, down)
            assert fast.rails(vctrl) == plain.rails(vctrl)
    assert fast.current(4, 0.3, 1, 0) == pytest.approx(80e-6)
    assert fast.current(4, 0.3, 0, 1) == pytest.approx(-80e-6)


def test_fast_pump_refuses_currents_that_vary():
    harness, _ = bench_modules()
    with pytest.raises(ValueError):
        harness.FastPump([0.0, 0.7], {1: [20e-6, 18e-6]}, {1: [20e-6, 20e-6]})


def stepped_bench(monkeypatch, source):
    """Bench of a stand-in logic whose divider loads p = 7 on its next edge."""
    from types import SimpleNamespace

    harness, _ = bench_modules()
    monkeypatch.setattr(harness, "get_sim_time", lambda unit: 0)
    monkeypatch.setattr(harness.cocotb, "start_soon", lambda coroutine: coroutine.close())
    dut = SimpleNamespace(n_req=SimpleNamespace(value=1), p=SimpleNamespace(value=7), n_ack=None)
    bench = harness.Bench(dut, "stepped", seed=1)
    divider = bench.divider
    divider.ratio, divider.ack, divider.sync, divider.armed = 8, 0, [1, 1], 1
    source.pd = False
    bench.source = source
    edges = []
    bench._pulse = lambda when, width: edges.append(when)
    for step in range(1, 8):
        bench._advance(step * harness.HALF)
    return bench, edges


def test_fast_source_takes_a_load_before_its_next_edge(monkeypatch):
    # 5 GHz at N = 8 puts two edges, 4.1 and 5.7 ns, inside one half cycle
    harness, _ = bench_modules()
    source = harness.DirectSource(ring=5e9, ratio=8, skew=0.1e-9)
    bench, edges = stepped_bench(monkeypatch, source)
    assert bench.late_loads == 0 and bench.divider.ratio == 15
    gaps = [round((later - earlier) * 1e12) for earlier, later in zip(edges, edges[1:])]
    assert gaps == [1600, 3000, 3000]


def test_slow_source_runs_in_half_cycles(monkeypatch):
    harness, _ = bench_modules()
    source = harness.DirectSource(ring=2e9, ratio=12)
    calls = []
    advance = source.advance
    source.advance = lambda stop: calls.append(stop) or advance(stop)
    bench, edges = stepped_bench(monkeypatch, source)
    assert len(calls) == 7 and bench.late_loads == 0
    assert [round(edge * 1e12) for edge in edges] == [4000, 10000]


@pytest.mark.parametrize("count, table_ratio, ratio, limit, kept", [
    (64, 12, 13, 22, False),     # 64 below, 76 with the count, 304 against 286
    (64, 12, 13, 24, True),      # 304 against 312
    (64, 12, 12, 22, True),      # on target, 48 against 264
    (70, 12, 13, 22, True),      # 8 above, 80 against 286
    (52, 12, 11, 22, False),     # 80 below, 368 against 242
    (59, 12, 11, 22, True),      # 4 above, 64 against 242
    (96, 8, 13, 22, False),      # band 9 at tt counted at N = 8
    (121, 8, 14, 24, True),      # band 12 at tt counted at N = 8, 15 to 14, 320 against 336
    (121, 8, 14, 22, False),     # the same against 308
])
def test_keep_rule(count, table_ratio, ratio, limit, kept):
    _, tests = bench_modules()
    assert tests.keeps(count, table_ratio, ratio, limit) is kept


# ----------------------------------------------------------------------------
# Keep limit over the band tables of tests/cases
# ----------------------------------------------------------------------------
def choose(counts, table_ratio, ratio, reserve, span=7):
    """The logic's band choice: nearest count, bands below or far above
    charged the reserve."""
    best, weight = None, None
    for band, count in enumerate(counts):
        gap = count * table_ratio - 64 * ratio
        if abs(gap) > span * ratio:
            continue
        charged = abs(gap) + (reserve * ratio if gap < 0 or gap > reserve * ratio else 0)
        if best is None or charged < weight:
            best, weight = band, charged
    return best


def counted_tables():
    """Every corner's table counted at every N, vmid 5 mV either side, rounded
    down and up, as (oscillator, table ratio, counts)."""
    harness, _ = bench_modules()
    for corner in ("tt", "ss", "ff"):
        oscillator = harness.oscillator_at(corner)
        for table_ratio in range(8, 16):
            for vmid in (0.345, 0.35, 0.355):
                exact = [64 * oscillator.freq(band, vmid) * harness.REF_PERIOD / table_ratio
                         for band in range(16)]
                for rounded in ([int(value) for value in exact],
                                [int(value) + 1 for value in exact]):
                    yield oscillator, table_ratio, rounded


def kept_lock_points(limit):
    """Lock points of every step kept from a band the logic can choose."""
    harness, tests = bench_modules()
    points = []
    for oscillator, table_ratio, rounded in counted_tables():
        bands = {choose(rounded, table_ratio, ratio, reserve)
                 for ratio in range(8, 16) for reserve in (0, 3)} - {None}
        for band in bands:
            for ratio in range(8, 16):
                if tests.keeps(rounded[band], table_ratio, ratio, limit):
                    points.append(oscillator.vctrl_for(band, ratio / harness.REF_PERIOD))
    return points


def test_keep_limit_holds_on_every_table():
    harness, _ = bench_modules()
    points = kept_lock_points(harness.KEEP_LIMIT)
    assert points and None not in points
    assert 0.15 <= min(points) and max(points) <= 0.55


def test_keep_limit_one_higher_fails_a_table():
    harness, _ = bench_modules()
    points = kept_lock_points(harness.KEEP_LIMIT + 1)
    assert None in points or min(points) < 0.15 or max(points) > 0.55


def chosen_lock_points():
    """Lock point of the band chosen at every N, on every table, with the
    table counted at that N, rounded down and up, vmid 5 mV either side."""
    harness, _ = bench_modules()
    from model import bands

    points = []
    for oscillator, ratio, rounded in counted_tables():
        band = choose(rounded, ratio, ratio, harness.RESERVE_COUNTS)
        assert band == bands.choose_band(dict(enumerate(rounded)), ratio, ratio)
        points.append(oscillator.vctrl_for(band, ratio / harness.REF_PERIOD))
    return points


def test_chosen_band_locks_inside_the_window_on_every_table():
    points = chosen_lock_points()
    assert len(points) == 3 * 8 * 3 * 2 and None not in points
    assert 0.15 <= min(points) and max(points) <= 0.55


def test_choice_charges_a_band_far_above():
    # 68 is 4 counts above 64 at N = 15 and charged, 62 is 2 below
    for counts in ([62, 68], [62, 67]):
        charged = choose(counts, 15, 15, 3)
        assert charged == (0 if counts[1] == 68 else 1)
    assert choose([68, 62], 15, 15, 3) == 1


# ----------------------------------------------------------------------------
# Invariants of the random event runs
# ----------------------------------------------------------------------------
def sequence_module():
    bench_modules()
    import test_naiad_sequence

    return test_naiad_sequence


IDLE = {"reg_rdata": 0, "p": 4, "n_req": 0, "band": 3, "gear_sel": 4, "preset_en": 0, "pd": 0,
        "lock": 0, "lol": 0, "cal_fail": 0, "bad_ratio": 0, "clk_en": 0, "rst_n": 1, "n_ack": 0,
        "n_ratio": 12, "gear": 1, "rst_n_sync": 1, "wanted": 12, "fast_code": 4,
        "narrow_code": 1, "fast_hold": 64, "preset_hold": 255, "lol_event": 0, "reselect": 0}


def watched(runs):
    """Violated invariants over runs of (count, changes from IDLE) samples."""
    from types import SimpleNamespace

    module = sequence_module()
    invariants = module.Invariants(SimpleNamespace(divider=SimpleNamespace(ratio=12)), {})
    samples = iter([dict(IDLE, **changes) for count, changes in runs for _ in range(count)])
    invariants.read = lambda: next(samples)
    for _ in range(sum(count for count, _ in runs)):
        invariants.sample()
    return sorted(item["invariant"] for item in invariants.violations)


def test_one_cycle_release_is_caught():
    held = {"preset_en": 1}
    assert watched([(100, {}), (300, held), (1, {}), (300, held)]) == ["preset_release_hold"]


def test_release_ended_by_a_new_request_passes():
    held = {"preset_en": 1}
    assert watched([(100, {}), (300, held), (1, {"wanted": 15}),
                    (300, dict(held, wanted=15))]) == []
    assert watched([(100, {}), (300, held), (64, {}), (300, held)]) == []


def test_lock_before_four_windows_is_caught():
    held, lock = {"preset_en": 1}, {"lock": 1, "clk_en": 1}
    assert watched([(100, {}), (300, held), (1000, {}), (1, {"lock": 1}), (5, lock)]) == \
        ["lock_windows"]
    assert watched([(100, {}), (300, held), (1030, {}), (1, {"lock": 1}), (5, lock)]) == []


def test_new_p_with_a_toggle_unanswered_is_caught():
    assert watched([(100, {}), (3, {"n_ack": 1}), (1, {"n_ack": 1, "p": 5, "wanted": 13})]) \
        == ["handshake_steady"]
    assert watched([(100, {}), (40, {"n_ack": 1})]) == ["handshake_ack"] * 8


def test_unknown_output_is_caught():
    assert watched([(10, {}), (1, {"lock": None})]) == ["outputs_known"]


def test_runs_cover_the_listed_seeds():
    module = sequence_module()
    assert logic.SEQUENCE_SEEDS == module.SEEDS and len(module.SEEDS) >= 5
    for seed in module.SEEDS:
        events = module.plan(seed)
        assert len(events) >= 60 and events == module.plan(seed)
        assert {event.kind for event in events} >= {"ratio", "recal", "gear", "reset"}
