# ----------------------------------------------------------------------------
# test_loop.py : run records of the closed-loop bench and the shared readers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
import loop  # noqa: E402
from model import ngspice  # noqa: E402

COSTS = """Transient timepoints = 3044
Accepted timepoints = 3044
Rejected timepoints = 0
Total analysis time (seconds) = 12.5
"""


def write_waves(folder, stop, columns=loop.SETTLING_COLUMNS):
    time = np.linspace(0, stop, 50)
    rows = np.column_stack([time] + [np.full(time.size, index) for index in range(len(columns))])
    np.savetxt(folder / "waves.txt", rows)


def test_whole_record_is_read(tmp_path):
    write_waves(tmp_path, 700e-9)
    waves = common.read_waves(tmp_path, loop.SETTLING_COLUMNS, 700e-9)
    assert waves["time"][-1] == pytest.approx(700e-9)
    assert list(waves) == ["time"] + loop.SETTLING_COLUMNS


def test_truncated_record_fails(tmp_path):
    write_waves(tmp_path, 281.7e-9)
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        common.read_waves(tmp_path, loop.SETTLING_COLUMNS, 700e-9)


def test_record_with_missing_columns_fails(tmp_path):
    write_waves(tmp_path, 700e-9, columns=loop.SETTLING_COLUMNS[:-1])
    with pytest.raises(ngspice.SimulationError, match="columns"):
        common.read_waves(tmp_path, loop.SETTLING_COLUMNS, 700e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        common.read_waves(tmp_path, loop.SETTLING_COLUMNS, 700e-9)


def test_run_cost_is_read(tmp_path):
    (tmp_path / "run.log").write_text(COSTS)
    assert common.run_cost(tmp_path / "run.log") == (12.5, 3044)


def test_run_cost_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text(COSTS.replace("Accepted", "Taken"))
    with pytest.raises(ngspice.SimulationError):
        common.run_cost(tmp_path / "run.log")


def test_stale_measure_after_an_abort_fails():
    # An aborted run keeps the figure of the run before it.
    log = ("doAnalyses: TRAN:  Timestep too small; time = 2.8e-07, timestep = 1e-23\n"
           "tran simulation(s) aborted\n"
           "locked_cycles = 88\n"
           "naiad_run_complete\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log)


def test_failed_measure_fails():
    log = ("Error: measure  t_lock  when(WHEN) : out of interval\n"
           "t_lock = 2.5e-07\n"
           "naiad_run_complete\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log)


def test_reference_pulses_are_ordered():
    line = loop.pulses("ref", [2e-9, 6e-9])
    values = line.split("PWL(")[1].rstrip(")\n").split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    assert times[1] == pytest.approx(2e-9 - loop.EDGE / 2)


@pytest.mark.parametrize("edge", [0.9983183e-6, 1.0023183e-6, 1.4987e-6 + 0.37e-12])
def test_reference_edges_past_a_microsecond_keep_their_phase(edge):
    values = loop.pulses("ref", [edge]).split("PWL(")[1].rstrip(")\n").split()
    assert float(values[2]) == pytest.approx(edge - loop.EDGE / 2, abs=1e-15)


def test_driven_code_steps_once():
    line = common.driven("gear0", [(0, 0), (5e-9, 1)]).splitlines()[0]
    values = line.split("PWL(")[1].rstrip(")").split()
    assert values == ["0.000000e+00", "{vdd}", "5.000000e-09", "{vdd}", "5.020000e-09", "0"]


def pulse_train(time, edges, width=1e-9):
    wave = np.zeros(time.size)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 0.7
    return wave


def test_whole_run_skips_its_clearing_edge():
    time = np.arange(0, 290e-9, 1e-12)
    div = 1.0e-9 + 4e-9 * np.arange(70)
    ref = np.concatenate([[0.4e-9], div + 250e-12])
    waves = {"time": time, "ref": pulse_train(time, ref), "div": pulse_train(time, div)}
    figures, _, _ = loop.lock_figures(waves, 0.7, skip=1)
    assert figures["first_error_ps"] == pytest.approx(-250, abs=1)
    with_clearing, _, _ = loop.lock_figures(waves, 0.7)
    assert abs(with_clearing["first_error_ps"] + 250) > 100


def test_report_of_a_stopped_run_prints_its_end_and_fails(tmp_path, capsys):
    (tmp_path / "full.log").write_text(
        COSTS + "doAnalyses: TRAN:  Timestep too small; time = 2.64431e-07\n")
    (tmp_path / "vdd.txt").write_text("0.7\n")
    write_waves(tmp_path, 264.4e-9, columns=loop.COLUMNS)
    with pytest.raises(ngspice.SimulationError):
        loop.report_full(tmp_path)
    printed = capsys.readouterr().out
    assert "full_final_ns = 264.40" in printed
    assert "full_cpu_s = 12" in printed


@pytest.mark.parametrize("process, full, expected", [
    ("tt", None, ("5p", "5p")),
    ("ff", None, ("3p", "4p")),
    ("tt", "build/loop_full/tt", ("3p", "5p")),
])
def test_step_limits_by_corner_and_run(monkeypatch, process, full, expected):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    if full:
        monkeypatch.setenv("NAIAD_LOOP_FULL", full)
    else:
        monkeypatch.delenv("NAIAD_LOOP_FULL", raising=False)
    assert common.steps() == expected


# ----------------------------------------------------------------------------
# Preset and run order
def model_record(errors, first=2.25e-9):
    errors = np.asarray(errors, dtype=float)
    return first + loop.REF_PERIOD * np.arange(errors.size), errors


def test_stop_of_a_decay_of_known_length():
    # the drift of 100 ps exp(-k/50) falls under 0.125 ps at cycle 345.1
    times, errors = model_record(100e-12 * np.exp(-np.arange(1000) / 50))
    stop, settled, capped = loop.settling_plan(times, errors, 3e-6)
    assert settled == pytest.approx(times[346])
    # two windows later, on the 10 ns grid: 2.25 + 1384 + 256 ns
    assert stop == pytest.approx(1650e-9)
    assert not capped


def test_stop_passes_the_turn_of_an_undershoot():
    # A decay that swings through zero: at the turn of its undershoot the
    # drift passes through zero and then grows again past the tolerance.
    cycle = np.arange(1000)
    times, errors = model_record(-20e-12 * np.exp(-cycle / 120) * np.cos(cycle / 90))
    sums = np.concatenate(([0.0], np.cumsum(errors)))
    means = (sums[32:] - sums[:-32]) / 32
    drifts = np.abs(means[32:] - means[:-32])
    first_inside = np.flatnonzero(drifts <= 0.125e-12)[0] + 63
    stop, settled, capped = loop.settling_plan(times, errors, 3.5e-6)
    assert settled > times[first_inside] + 100 * loop.REF_PERIOD
    assert np.all(drifts[np.searchsorted(times[63:], settled):] <= 0.125e-12)
    assert not capped and stop > settled


def test_stop_of_a_run_that_never_settles_is_capped():
    cycle = np.arange(1000)
    times, errors = model_record(1e-12 * np.sin(2 * np.pi * cycle / 100))
    assert loop.settling_plan(times, errors, 1.4e-6) == (1.4e-6, None, True)


@pytest.mark.parametrize("cap, expected", [(1.6e-6, (1.6e-6, True)), (1.7e-6, (1.65e-6, False))])
def test_stop_past_its_cap_is_capped(cap, expected):
    times, errors = model_record(100e-12 * np.exp(-np.arange(1000) / 50))
    stop, settled, capped = loop.settling_plan(times, errors, cap)
    assert (stop, capped) == (pytest.approx(expected[0]), expected[1])
    assert settled == pytest.approx(times[346])


def test_stop_from_a_garbled_or_short_model_run_fails():
    times, errors = model_record(np.zeros(500))
    with pytest.raises(ValueError):
        loop.settling_plan(times, errors, 2.5e-6)
    with pytest.raises(ValueError):
        loop.settling_plan(times, np.where(np.arange(500) == 400, np.nan, 0.0), 1e-6)
    with pytest.raises(ValueError):
        loop.settling_plan(times[:-1], errors, 1e-6)
    with pytest.raises(ValueError):
        loop.settling_plan(times, errors, 0.0)


def test_stop_cap_by_process(monkeypatch):
    for process, cap in loop.SETTLING_CAPS.items():
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
        assert loop.settling_cap() == cap
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert loop.settling_cap() == min(loop.SETTLING_CAPS.values())
    assert loop.MODEL_HORIZON > max(loop.SETTLING_CAPS.values())


def test_report_needs_the_whole_run_stop(tmp_path):
    (tmp_path / "full.log").write_text(COSTS + "naiad_run_complete\n")
    (tmp_path / "vdd.txt").write_text("0.7\n")
    write_waves(tmp_path, 1e-6, columns=loop.COLUMNS)
    with pytest.raises(ngspice.SimulationError, match="stop.txt"):
        loop.report_full(tmp_path)


# ----------------------------------------------------------------------------
# Preset band
# ----------------------------------------------------------------------------
# band 14 and 15 at vmid in the loop bench's own runs at ss (design review
# R45), the bands below 8 % apart; band 14 lies nearer 3.75 GHz in ratio
SS_CENTRE = {band: 3.594e9 / 1.08 ** (14 - band) for band in range(15)} | {15: 3.920e9}
GAIN = 0.35     # Kvco/f, /V


def fake_ring(monkeypatch, centre, vmid=0.35):
    """Stand in for the oscillator runs with ln f linear in vctrl about centre."""
    def freq(band, vctrl):
        return centre[band] * np.exp(GAIN * (vctrl - vmid))

    monkeypatch.setattr(common, "band_centres", lambda *args: dict(centre))
    monkeypatch.setattr(common, "run_split", lambda header, netlist, folder, points, start:
                        {point: freq(*point) for point in points})
    monkeypatch.setattr(common, "run_points", lambda header, netlist, folder, points, start:
                        {point: freq(*point) for point in points})


def test_preset_takes_the_band_search_band(monkeypatch, tmp_path):
    fake_ring(monkeypatch, SS_CENTRE)
    nearest = min(SS_CENTRE, key=lambda band: abs(np.log(SS_CENTRE[band] / loop.TARGET_HZ)))
    assert nearest == 14
    for order in (SS_CENTRE, dict(reversed(list(SS_CENTRE.items())))):
        fake_ring(monkeypatch, order)
        band, vctrl, curve, centre = loop.find_preset("h", "n", tmp_path, 15, None, 0.35)
        assert band == 15 == common.sequencer_band(centre, 15)
        assert vctrl == pytest.approx(0.35 + np.log(3.75 / 3.92) / GAIN, abs=1e-3)
        assert curve[0.35] == pytest.approx(3.920e9)


def test_preset_without_a_band_in_reach_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, {band: freq * 0.8 for band, freq in SS_CENTRE.items()})
    with pytest.raises(ValueError, match="N = 15"):
        loop.find_preset("h", "n", tmp_path, 15, None, 0.35)


def test_curve_skips_points_near_measured_ones():
    measured = {0.15: 1, 0.349605: 1, 0.36709: 1, 0.55: 1}
    wanted = (0.0, 0.15, 0.25, 0.35, 0.45, 0.55, 0.7)
    assert loop.curve_points(wanted, measured) == [0.0, 0.25, 0.45, 0.7]
    assert loop.curve_points((0.3, 0.302), {}) == [0.3]


def counted_runs(monkeypatch, seconds):
    """Stand in for ngspice runs that last `seconds`; returns [most at once]."""
    import threading
    import time

    running, peak, lock = [0], [0], threading.Lock()

    def fake_run(deck, folder, timeout):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(seconds)
        with lock:
            running[0] -= 1
        return 1.0, 10

    monkeypatch.setattr(common, "run_timed", fake_run)
    monkeypatch.setattr(common, "read_waves", lambda folder, columns, stop: {})
    return peak


@pytest.mark.parametrize("cores", [1, 2])
def test_runs_at_once_stay_within_the_pool(monkeypatch, tmp_path, cores):
    monkeypatch.setenv("NAIAD_POOL", str(cores))
    peak = counted_runs(monkeypatch, 0.05)
    bench = loop.Bench("header", "netlist", tmp_path, 0.7)
    with loop.ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(bench.run_timed, "deck", tmp_path / "other", 10)
        bench.run_decks({"early": ("deck", 1e-9), "late": ("deck", 1e-9)})
        other.result()
    assert peak[0] == cores
    assert set(bench.cpu) == {"early", "late"}


def ring(step, slow=1e-4):
    return 3.75e9 * (1 - slow * step ** 2)


@pytest.mark.parametrize("target", ["5p", "3p", "2p"])
def test_step_offset_of_a_quadratic_ring(target):
    offset = loop.step_offset(ring(2), ring(1), "2p", "1p", target)
    step = loop.picoseconds(target)
    assert offset == pytest.approx(np.log(ring(step) / ring(2)), rel=1e-9)


def test_step_offset_sign_and_size():
    assert np.expm1(loop.step_offset(ring(2), ring(1), "2p", "1p", "5p")) == pytest.approx(
        -21e-4, rel=0.01)
    assert loop.step_offset(ring(2), ring(1), "2p", "1p", "1p") > 0


@pytest.mark.parametrize("coarse, fine", [("1p", "2p"), ("2p", "2p"), ("2n", "1p")])
def test_step_offset_needs_a_finer_run(coarse, fine):
    with pytest.raises(ValueError):
        loop.step_offset(ring(2), ring(1), coarse, fine, "5p")


# ----------------------------------------------------------------------------
# Transistor runs from the pilot's state
# ----------------------------------------------------------------------------
STATE_NAMES = [("time", "time"), ("v(ref_clk)", "voltage"), ("v(n_req)", "voltage"),
               ("v(n_req_src)", "voltage"), ("v(xpll.vctrl)", "voltage"),
               ("v(n.xack.nn#di)", "voltage"), ("i(vdd)", "current")]


def write_state(path, times, points=None):
    rows = np.array([[at, 0.7, 0.7, 0.0, 0.30 + at * 1e6, 0.1, -1e-3] for at in times])
    lines = ["Title: state", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(STATE_NAMES)}",
             f"No. Points: {len(times) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(STATE_NAMES)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def test_state_is_read_at_the_first_point_after(tmp_path):
    write_state(tmp_path / "state.raw", [0, 10e-9, 20.2e-9, 20.405e-9, 23e-9])
    began, nodes = ngspice.read_raw_state(tmp_path / "state.raw", 20.4e-9)
    assert began == pytest.approx(20.405e-9)
    assert nodes["xpll.vctrl"] == pytest.approx(0.30 + 20.405e-3)
    assert set(nodes) == {"ref_clk", "n_req", "n_req_src", "xpll.vctrl"}


@pytest.mark.parametrize("points, after", [(6, 1e-9), (5, 30e-9)])
def test_short_or_truncated_state_fails(tmp_path, points, after):
    write_state(tmp_path / "state.raw", [0, 10e-9, 20.2e-9, 20.405e-9, 23e-9], points)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw_state(tmp_path / "state.raw", after)


def test_state_of_complex_values_fails(tmp_path):
    write_state(tmp_path / "state.raw", [0, 10e-9, 20.2e-9, 20.405e-9, 23e-9])
    text = (tmp_path / "state.raw").read_bytes().replace(b"Flags: real", b"Flags: complex")
    (tmp_path / "state.raw").write_bytes(text)
    with pytest.raises(ngspice.SimulationError, match="real values"):
        ngspice.read_raw_state(tmp_path / "state.raw", 1e-9)


def test_missing_state_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_raw_state(tmp_path / "state.raw", 1e-9)


def test_runs_start_from_the_pilot_state(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv("NAIAD_LOOP_FULL", raising=False)
    write_state(tmp_path / "state.raw", [0, 10e-9, 20.2e-9, 20.405e-9, 23e-9])
    pilot = {"edges": np.array([12.1e-9, 16.1e-9, 20.1e-9]), "frequency": 15 / 4.001e-9,
             "driver": 9e-12, "state": tmp_path / "state.raw"}
    bench = loop.Bench("header.spice", "cells.spice", tmp_path, 0.7)
    decks = bench.restart_decks(12, pilot, "pll_cells.sp", {"early": 20e-12, "late": -20e-12},
                                10)
    began = 20.405e-9
    first = 20.1e-9 + 4.001e-9 - 9e-12 - began
    for name, shift in (("early", 20e-12), ("late", -20e-12)):
        deck, stop = decks[name]
        assert stop == pytest.approx(first - shift + 10.5 * 4e-9 + 9e-12)
        ref = deck.split("Vref ref 0 PWL(")[1].split(")")[0].split()
        rises = [float(value) for value in ref[0::2][2::4]]
        assert rises[0] == pytest.approx(20.1e-9 + 0.8e-9 - 9e-12 - began + 10e-12)
        assert rises[1] == pytest.approx(first - shift + 10e-12)
        assert len(rises) == 11
        assert "v(xpll.vctrl)=0.320405" in deck
        assert "v(n_req_src)" not in deck and "#" not in deck.split(".control")[0].split(
            "every node")[1]
        assert "Vn_req n_req_src 0 PWL(0.000000e+00 0)" in deck
        assert "Vprobe probe 0 0" in deck


def test_runs_fail_without_a_divided_edge_before_the_state(tmp_path):
    write_state(tmp_path / "state.raw", [0, 10e-9])
    pilot = {"edges": np.array([22.9e-9]), "frequency": 3.75e9, "driver": 9e-12,
             "state": tmp_path / "state.raw"}
    bench = loop.Bench("header.spice", "cells.spice", tmp_path, 0.7)
    with pytest.raises(ngspice.SimulationError):
        bench.restart_decks(12, pilot, "pll_cells.sp", {"early": 20e-12}, 10)


def test_pilot_deck_keeps_its_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv("NAIAD_LOOP_FULL", raising=False)
    args = ("header.spice", "pll_cells.sp", 12, {"xpll.vctrl": 0.37}, 0.7, [(0, 0)], [], 23e-9)
    control = loop.pll_deck(*args, state=True).split(".control\n")[1].splitlines()
    assert control[0] == "save all"
    assert control.index("write state.raw") < control.index("rusage all")
    assert control.index("set filetype=binary") < control.index("write state.raw")
    assert control.index("wrdata waves.txt " + " ".join(loop.VECTORS)) < control.index(
        "set filetype=binary")
    plain = loop.pll_deck(*args)
    assert "save all" not in plain and "state.raw" not in plain


# ----------------------------------------------------------------------------
# Settling run after a stall
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("process, chain", [
    ("ff", [("9p", loop.TIGHT), ("7p", loop.TIGHT), ("5p", loop.TIGHT), ("3p", "")]),
    ("tt", [("12p", loop.TIGHT), ("10p", loop.TIGHT), ("7p", loop.TIGHT), ("5p", loop.TIGHT)]),
    ("ss", [("12p", loop.TIGHT), ("10p", loop.TIGHT), ("7p", loop.TIGHT), ("5p", loop.TIGHT)])])
@pytest.mark.parametrize("stalls", [1, 2])
def test_settling_run_takes_the_next_setting_after_a_stall(monkeypatch, tmp_path, process, chain,
                                                            stalls):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.delenv("NAIAD_LOOP_FULL", raising=False)
    settings = []

    def fake_run(deck, folder, timeout):
        settings.append(deck)
        if len(settings) <= stalls:
            (tmp_path / "run.log").write_text(COSTS)
            raise ngspice.SimulationError("run.sp: doAnalyses: TRAN:  Timestep too small; "
                                          "time = 1.10262e-07")
        return 99.0, 1000

    monkeypatch.setattr(common, "run_timed", fake_run)
    bench = loop.Bench("header", "netlist", tmp_path, 0.7)
    bench.run_settling(lambda step, options: (step, options), tmp_path)
    assert settings == chain[:stalls + 1]
    assert bench.cpu == {**{f"settling_stalled{index}": (12.5, 3044)
                            for index in range(1, stalls + 1)},
                         "settling": (99.0, 1000)}


def test_settling_run_takes_the_first_setting_that_runs(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    settings = []

    def fake_run(deck, folder, timeout):
        settings.append(deck)
        return 99.0, 1000

    monkeypatch.setattr(common, "run_timed", fake_run)
    loop.Bench("header", "netlist", tmp_path, 0.7).run_settling(
        lambda step, options: (step, options), tmp_path)
    assert settings == [("9p", loop.TIGHT)]
    assert "settling_step_ps = 9.0" in capsys.readouterr().out


def test_settling_deck_carries_the_options():
    args = ("header", "cells", {"vctrl": 0.35}, {0.0: 3e9, 0.7: 4e9},
            {"delay": 80e-12, "rise": 8e-12, "duty": 0.27, "driver": 30e-12,
             "frequency": 3.75e9, "fall": 8e-12}, 1.0, [(0, 4)], [2e-9], 10e-9)
    tight = loop.settling_deck(*args, "10p", loop.TIGHT)
    plain = loop.settling_deck(*args, "5p")
    assert ".option method=trap rshunt=1e10 chgtol=1e-16 trtol=1" in tight
    assert ".option method=trap rshunt=1e10\n" in plain


def test_settling_run_stops_on_a_last_stall_or_another_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    (tmp_path / "run.log").write_text(COSTS)

    def stalled(deck, folder, timeout):
        raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(common, "run_timed", stalled)
    with pytest.raises(ngspice.SimulationError):
        loop.Bench("header", "netlist", tmp_path, 0.7).run_settling(
            lambda step, options: (step, options), tmp_path)

    calls = []

    def broken(deck, folder, timeout):
        calls.append(deck)
        raise ngspice.SimulationError("run.sp: the run did not reach its end")

    monkeypatch.setattr(common, "run_timed", broken)
    with pytest.raises(ngspice.SimulationError, match="did not reach"):
        loop.Bench("header", "netlist", tmp_path, 0.7).run_settling(
            lambda step, options: (step, options), tmp_path)
    assert calls == [("9p", loop.TIGHT)]


# ----------------------------------------------------------------------------
# Divider figures of the pilot and the divider edge run
# ----------------------------------------------------------------------------
VDD = 0.7
RING = 1 / 3.75e9


def ramped(time, rises, falls, rise, fall):
    """0 to VDD and back, each edge a linear ramp of the given length from its time."""
    points = [(0.0, 0.0)]
    for up, down in zip(rises, falls):
        points += [(up, 0.0), (up + rise, VDD), (down, VDD), (down + fall, 0.0)]
    at, level = zip(*sorted(points))
    return np.interp(time, at, level)


def divider_record(ratio_of=lambda index: 15, start_ack=True):
    """Ring at 3.75 GHz, n_ack high from zero volts, low at 5 ns and high at 9 ns,
    divided edges every 15 ring periods 84 ps after a ring edge, high for four
    ring periods with 8 ps rises and 6 ps falls (10 to 90 %), probe 30 ps late."""
    time = np.arange(0, loop.PILOT_STOP, 0.25e-12)
    ring_edges = np.arange(0.2e-9, loop.PILOT_STOP, RING)
    div_edges, index, position = [], 0, 2
    while position < ring_edges.size:
        div_edges.append(ring_edges[position] + 84e-12)
        position += ratio_of(index)
        index += 1
    div_edges = np.array(div_edges)
    ack_rises = ([0.0] if start_ack else []) + [9e-9]
    ack_falls = ([5e-9] if start_ack else []) + [loop.PILOT_STOP * 2]
    return {
        "time": time,
        "ring": ramped(time, ring_edges, ring_edges + RING / 2, 10e-12, 10e-12),
        "div": ramped(time, div_edges, div_edges + 4 * RING, 10e-12, 7.5e-12),
        "ack": ramped(time, ack_rises, ack_falls, 10e-12, 10e-12),
        "probe": ramped(time, [loop.PROBE_AT + 30e-12 - 5e-12], [loop.PROBE_AT + 2e-9],
                        10e-12, 10e-12),
    }, div_edges


def test_divider_figures_of_a_known_record():
    waves, div_edges = divider_record()
    figures = loop.pilot_figures(waves, VDD, "divider edge run")
    # the acknowledge at zero volts is skipped; 9 ns plus half its ramp
    assert figures["ack"] == pytest.approx(9e-9 + 5e-12, abs=0.1e-12)
    assert figures["edges"][0] > 9e-9
    assert figures["frequency"] == pytest.approx(3.75e9, rel=1e-6)
    # high from the rise's crossing (5 ps in) to the fall's (3.75 ps in)
    assert figures["duty"] == pytest.approx((4 * RING - 1.25e-12) / loop.REF_PERIOD, abs=1e-5)
    assert figures["rise"] == pytest.approx(8e-12, abs=0.05e-12)
    assert figures["fall"] == pytest.approx(6e-12, abs=0.05e-12)
    assert figures["driver"] == pytest.approx(30e-12, abs=0.05e-12)
    # from the ring's crossing (5 ps into its ramp) to the divided one
    assert figures["delay"] == pytest.approx(84e-12, abs=0.1e-12)


def test_divider_figures_fail_on_a_miscounted_period():
    waves, _ = divider_record(ratio_of=lambda index: 14 if index == 3 else 15)
    with pytest.raises(ngspice.SimulationError, match="divider edge run: 1 of"):
        loop.pilot_figures(waves, VDD, "divider edge run")


def test_divider_figures_fail_without_an_acknowledge_after_the_request():
    waves, _ = divider_record(start_ack=False)
    waves["ack"] = np.where(waves["time"] < 1e-12, 0.0, VDD)
    with pytest.raises(ngspice.SimulationError, match="n_ack never followed n_req"):
        loop.pilot_figures(waves, VDD)


def test_divider_figures_fail_without_the_probe_edge():
    waves, _ = divider_record()
    waves["probe"] = np.zeros(waves["time"].size)
    with pytest.raises(ngspice.SimulationError, match="reference probe"):
        loop.pilot_figures(waves, VDD)


def test_settling_run_holds_no_slot_of_the_pool(monkeypatch, tmp_path):
    """With a pool of two, the settling run goes beside two other runs."""
    monkeypatch.setenv("NAIAD_POOL", "2")
    peak = counted_runs(monkeypatch, 0.1)
    bench = loop.Bench("header", "netlist", tmp_path, 0.7)
    with loop.ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(bench.run_settling, lambda step, options: "deck", tmp_path)
        bench.run_decks({"early": ("deck", 1e-9), "late": ("deck", 1e-9)})
        settling.result()
    assert peak[0] == 3


def test_standin_takes_the_fitted_edges():
    lines = loop.standin_lines({0.0: 3e9, 0.7: 4e9},
                               {"rise": 8.788e-12, "fall": 4.394e-12, "duty": 0.27}, 0.998)
    assert ".param rise_width=1.000000e-03 fall_width=5.000000e-04" in lines
    assert lines[0] == ".func fosc(v) {pwl(v, 0.00000, 2.994000e+09, 0.70000, 3.992000e+09)}"


def test_whole_start_leaves_gate_filters_free():
    nodes = {"xpll.xvi.offset": 0.6994, "xpll.xring.floor": 0.3096, "xpll.xvi.floor": 0.3094,
             "xpll.xvi.pd_b": 0.7, "xpll.ibias_ring": 0.3095}
    assert loop.held_start(nodes) == {"xpll.xvi.pd_b": 0.7, "xpll.ibias_ring": 0.3095}


def test_whole_deck_writes_slow_nodes():
    control = "\n".join(ngspice.transient_control(loop.VECTORS, 700e-9, "3p"))
    deck = loop.with_slow_nodes(control)
    assert "v(xpll.xvi.offset)" in deck.split("\n")[1]
    record = [line for line in deck.split("\n") if line.startswith("wrdata slow.txt")]
    assert record == [f"wrdata slow.txt {' '.join(loop.SLOW_VECTORS)}"]
    with pytest.raises(ValueError):
        loop.with_slow_nodes(control.replace("wrdata", "print"))


# ----------------------------------------------------------------------------
# Settling run's tail from the head's state
# ----------------------------------------------------------------------------
SETTLING_ARGS = ("header", "cells", {"vctrl": 0.35}, {0.0: 3e9, 0.7: 4e9},
                 {"rise": 8e-12, "fall": 8e-12, "duty": 0.27, "driver": 30e-12}, 1.0)


def test_tail_schedule_in_its_own_time():
    gears = [(0, 4), (258e-9, 1)]
    edges = [2.2e-9 + 4e-9 * index for index in range(100)]
    tail_gears, tail_edges = loop.shifted(gears, edges, 291e-9)
    assert tail_gears == [(0, 1)]
    assert tail_edges[0] == pytest.approx(3.2e-9)
    assert len(tail_edges) == 100 - 73
    early_gears, _ = loop.shifted(gears, edges, 100e-9)
    assert early_gears == [(0, 4), (pytest.approx(158e-9), 1)]


def test_tail_keeps_the_divided_phase():
    # 291 ns is 72.75 reference periods: the phase moves on by 0.75 of a cycle
    head = loop.standin_lines(*SETTLING_ARGS[3:])
    tail = loop.standin_lines(*SETTLING_ARGS[3:], 291e-9)
    assert head[-1] == ".param phase0=0.500000000"
    assert tail[-1] == ".param phase0=0.250000000"


def test_tail_deck_starts_from_the_state_without_driven_nodes():
    state = {"vctrl": 0.3512, "xosc.excess": 0.02, "xosc.phase": 70.1, "div_clk": 0.0,
             "ref": 0.0, "gear0_src": 0.7, "ref_clk": 0.0, "xcp.reference": 0.35}
    deck = loop.settling_deck(*SETTLING_ARGS[:2], state, *SETTLING_ARGS[3:], [(0, 1)],
                              [3.2e-9, 7.2e-9], 1e-6, "24p", loop.TIGHT, restart=291e-9)
    held = " ".join(line for line in deck.splitlines() if line.startswith((".ic", "+ v(")))
    assert "v(vctrl)=0.351200" in held and "v(xosc.excess)=0.020000" in held
    assert "v(ref_clk)=0.000000" in held and "v(xcp.reference)=0.350000" in held
    for name in ("xosc.phase", "div_clk", "v(ref)", "gear0_src", "xpfd.up_pre"):
        assert name not in held
    assert "Vprobe probe 0 0" in deck
    assert "tran 1p 1.000000e-06 0 24p" in deck


def test_head_deck_writes_its_state():
    deck = loop.settling_deck(*SETTLING_ARGS, [(0, 4)], [2.2e-9], 291e-9, "12p", loop.TIGHT,
                              state=True)
    control = deck.split(".control\n")[1].splitlines()
    assert control[0] == "save all"
    assert control.index("write state.raw") < control.index("rusage all")
    assert ".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd} v(xosc.excess)=0" in deck


def test_settling_deck_has_the_filter_s_next_stage():
    deck = loop.settling_deck(*SETTLING_ARGS, [(0, 4)], [2.2e-9], 10e-9, "12p", band=13)
    assert "Xvi    vctrl itune ibias_vi pd vdd 0 naiad_vi" in deck
    assert "Xring  vdd 0 vdd vdd itune ibias_ring pd ring_out vdd 0 naiad_ring_bias" in deck
    assert "Vpark" not in deck
    assert "Cw_itune itune 0 {cwire}" in deck


def test_edge_run_loads_div_with_the_detector():
    deck = loop.edge_deck("header", "cells", "5p")
    assert "Xpfd        ref_clk div preset_en up upb dn dnb vdd 0 naiad_pfd" in deck
    assert "Xdetector" not in deck
    assert ".ic v(xpfd.up_pre)={vdd} v(xpfd.dn_pre)={vdd}" in deck


def test_joined_record_drops_the_repeated_point():
    head = {"time": np.array([0.0, 1.0, 2.0]), "vctrl": np.array([1.0, 2.0, 3.0])}
    tail = {"time": np.array([0.0, 0.5, 1.0]), "vctrl": np.array([3.0, 4.0, 5.0])}
    whole = loop.joined(head, tail, 2.0)
    assert list(whole["time"]) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert list(whole["vctrl"]) == [1.0, 2.0, 3.0, 4.0, 5.0]
    with pytest.raises(ValueError):
        loop.joined(head, {"time": tail["time"]}, 2.0)


def test_tail_after_a_stall_falls_back_to_the_head_setting(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    settings = []

    def fake_run(deck, folder, timeout):
        settings.append(deck)
        if len(settings) == 1:
            (Path(folder) / "run.log").write_text(COSTS)
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small")
        return 50.0, 500

    monkeypatch.setattr(common, "run_timed", fake_run)
    head_runs, tail_setting = loop.settling_runs()
    bench = loop.Bench("header", "netlist", tmp_path, 0.7)
    bench.run_settling(lambda step, options: (step, options), tmp_path,
                       (tail_setting,) + tuple(head_runs), "settling_tail")
    assert settings == [tail_setting, head_runs[0]]
    assert bench.cpu == {"settling_tail_stalled1": (12.5, 3044), "settling_tail": (50.0, 500)}


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "nokit"])
def test_tail_takes_a_longer_limit_or_none(monkeypatch, process):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    head, tail = loop.settling_runs()
    if process in ("ff", "nokit"):
        assert tail is None
    else:
        assert loop.picoseconds(tail[0]) > loop.picoseconds(head[0][0])
        assert tail[1] == head[0][1]
