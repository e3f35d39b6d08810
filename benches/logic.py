#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py : cocotb bench and reset test of the logic
# ----------------------------------------------------------------------------
"""Run the self-checking cocotb bench and the Icarus reset test."""

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TOPLEVEL     = "naiad_logic"
RESET_TOP    = "naiad_logic_reset_tb"
TEST_MODULES = ("test_naiad_logic", "test_naiad_sequence")
BENCH_LIMIT  = 540          # s, whole cocotb run
RESET_LIMIT  = 120          # s
EXPECTED = [
    "start_up_tt_8", "start_up_tt_15", "start_up_ss_8", "start_up_ss_15",
    "start_up_ff_8", "start_up_ff_15", "calibration_fails", "band_counts",
    "band_counts_far_above_last", "band_counts_far_above_first",
    "consecutive_requests", "change_during_search", "ratio_steps", "loss_of_lock",
    "jitter_skew", "gear_and_ratio_limits", "band_drift_reserve_3", "band_drift_reserve_0",
    "recalibration", "relock_timeout", "gate_paths", "keep_window_tt", "keep_window_ss", "keep_window_ff",
    "reference_stop", "reference_runt_25", "reference_runt_50", "reference_runt_75", "slip_leak",
]
SEQUENCE_SEEDS = (201, 202, 203, 204, 205)
EXPECTED += ["second_request_in_settle", "reselect_in_band_change"]
EXPECTED += [f"random_sequence_seed_{seed}" for seed in SEQUENCE_SEEDS]
MISS_KEYS = ("seed", "event", "invariant", "text")
CHECK_KEYS = ("test", "checks", "failed", "lock_in_band_change")
# cocotb tests by name, in two groups of about 90 s each that run side by
# side when the pool holds two: start-up, calibration, lock, keep and slip
# cases, then steps, drift, the relock timeout and the reference cases
GROUPS = (
    ("start_up", "calibration_fails", "band_counts", "consecutive_requests", "loss_of_lock",
     "gear_and_ratio_limits", "recalibration", "keep_window", "slip_leak"),
    ("change_during_search", "ratio_steps", "jitter_skew", "band_drift", "relock_timeout",
     "gate_paths", "reference_stop", "reference_runt"),
)

# band-change sequences and the random event runs, a group of about 60 s
GROUPS += (("second_request_in_settle", "reselect_in_band_change", "random_sequence"),)


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------
def read_results(path):
    """Status of every testcase in a cocotb results.xml: pass, fail or skip."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not readable XML ({error})") from None
    cases = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: testcase without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            status = "fail"
        elif case.find("skipped") is not None:
            status = "skip"
        else:
            status = "pass"
        cases[f"{case.get('classname', '')}.{name}"] = status
    if not cases:
        raise ValueError(f"{path}: no testcases")
    return cases


def read_checks(path):
    """Check counts written by each test as one JSON line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no check records")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"{path}:{number}: not a JSON record") from None
        if not isinstance(record, dict) or any(key not in record for key in CHECK_KEYS):
            raise ValueError(f"{path}:{number}: record lacks {', '.join(CHECK_KEYS)}")
        for key in CHECK_KEYS[1:]:
            if not isinstance(record[key], int) or record[key] < 0:
                raise ValueError(f"{path}:{number}: {key} is not a count")
        if record["failed"] > record["checks"]:
            raise ValueError(f"{path}:{number}: more failures than checks")
        records.append(record)
    if not records:
        raise ValueError(f"{path}: no check records")
    return records


def tally(cases, records, expected=EXPECTED):
    """Failed checks, lock cycles in band changes and checks run.

    A test with no record, a repeated record, a testcase that failed with
    no failed check (a crash) and a skipped testcase each count as one
    failure, so a run that stops early never reads as clean.
    """
    names = [record["test"] for record in records]
    failures = sum(record["failed"] for record in records)
    failures += sum(1 for name in expected if name not in names)
    failures += len(names) - len(set(names))
    failures += sum(1 for name in set(names) if name not in expected)
    failed_cases = sum(1 for status in cases.values() if status == "fail")
    failed_records = sum(1 for record in records if record["failed"] > 0)
    failures += max(0, failed_cases - failed_records)
    failures += sum(1 for status in cases.values() if status == "skip")
    failures += max(0, len(expected) - len(cases))
    lock_cycles = sum(record["lock_in_band_change"] for record in records)
    checks = sum(record["checks"] for record in records)
    return failures, lock_cycles, checks


def sequence_figures(records):
    """Checks, events and listed misses of the random event runs.

    A run is a record with an events count. Its misses are invariants that
    still fail at a listed seed, reported apart from the failures.
    """
    checks, events, misses = 0, 0, []
    for record in records:
        if "events" not in record:
            continue
        for key in ("events", "sequence_checks"):
            if not isinstance(record.get(key), int) or record[key] < 0:
                raise ValueError(f"{record['test']}: {key} is not a count")
        found = record.get("misses")
        if not isinstance(found, list) or any(
                not isinstance(item, dict) or any(key not in item for key in MISS_KEYS)
                for item in found):
            raise ValueError(f"{record['test']}: misses lack {', '.join(MISS_KEYS)}")
        checks += record["sequence_checks"]
        events += record["events"]
        misses += found
    return checks, events, misses


def read_reset_log(text):
    """unknown_after_reset from the reset test's output."""
    if "reset_test_complete" not in text:
        raise ValueError("the reset test did not run to its end")
    found = re.findall(r"^unknown_after_reset = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("no single unknown_after_reset line in the reset test's output")
    return int(found[0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ValueError("no RTL in rtl/")
    return files


def group_filter(names):
    """cocotb test filter that takes the named tests, each with its parameters."""
    if not names:
        raise ValueError("an empty group of tests")
    return r"\.(" + "|".join(re.escape(name) for name in names) + r")(/|$)"


def run_cocotb(build, group):
    """Child process: build with Icarus and run one group of cocotb tests."""
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    checks = build / "checks.jsonl"
    runner.test(test_module=list(TEST_MODULES), hdl_toplevel=TOPLEVEL, build_dir=build,
                test_dir=build, results_xml=str(build / "results.xml"),
                extra_env={"NAIAD_CHECKS": str(checks)},
                test_filter=group_filter(GROUPS[group]))


def run_group(build, group):
    """One group in its own folder: its testcases and check records."""
    build = build / f"group{group}"
    build.mkdir(parents=True, exist_ok=True)
    for stale in ("results.xml", "checks.jsonl"):
        (build / stale).unlink(missing_ok=True)
    with open(build / "cocotb.log", "w") as log:
        done = subprocess.run([sys.executable, __file__, "--cocotb", str(build), str(group)],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              timeout=BENCH_LIMIT)
    if done.returncode != 0:
        raise RuntimeError(f"cocotb run exited with {done.returncode}, see {build / 'cocotb.log'}")
    return read_results(build / "results.xml"), read_checks(build / "checks.jsonl")


def run_bench(build):
    """Every group, as many at once as the bench's pool holds."""
    build.mkdir(parents=True, exist_ok=True)
    cases, records = {}, []
    with ThreadPoolExecutor(max_workers=min(len(GROUPS), common.pool_size())) as pool:
        for group_cases, group_records in pool.map(lambda group: run_group(build, group),
                                                   range(len(GROUPS))):
            cases.update(group_cases)
            records += group_records
    return cases, records


def run_reset(build):
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", RESET_TOP,
                    str(ROOT / "tb" / "naiad_logic_reset_tb.sv")] + [str(f) for f in sources()],
                   check=True, timeout=RESET_LIMIT)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=RESET_LIMIT)
    (build / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"reset test exited with {done.returncode}")
    return read_reset_log(done.stdout)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--cocotb":
        run_cocotb(Path(sys.argv[2]), int(sys.argv[3]))
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    build = Path(folder).resolve() / "logic"

    cases, records = run_bench(build / "cocotb")
    unknown = run_reset(build / "reset")
    failures, lock_cycles, checks = tally(cases, records)
    sequence_checks, events, misses = sequence_figures(records)

    for record in records:
        if record["failed"]:
            print(f"# {record['test']}: {record['failed']} of {record['checks']} checks failed")
            for message in record.get("messages", []):
                print(f"#   {message}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tests = {len(cases)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"lock_in_band_change = {lock_cycles}")
    print(f"band_changes = {sum(record.get('band_changes', 0) for record in records)}")
    print(f"steps_of_one = {sum(record.get('steps_of_one', 0) for record in records)}")
    print(f"steps_of_one_kept = {sum(len(record.get('kept_of_one', [])) for record in records)}")
    print(f"unknown_after_reset = {unknown}")
    print(f"sequence_events = {events}")
    print(f"sequence_checks = {sequence_checks}")
    print(f"sequence_misses = {len(misses)}")
    for miss in misses:
        print(f"#   miss: seed {miss['seed']}, event {miss['event']}, {miss['invariant']}: "
              f"{miss['text']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
