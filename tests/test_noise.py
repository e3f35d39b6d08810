# ----------------------------------------------------------------------------
# test_noise.py : phase noise, loop shaping and jitter integration
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise

PHASE = np.linspace(0, 2 * np.pi, 64, endpoint=False)
FILT = loop.Filter.at(1.2, 1.2)
ICP, KVCO, RATIO = 16.7e-6, 1.78e9, 15


# ----------------------------------------------------------------------------
# ISF
# ----------------------------------------------------------------------------
def test_sine_isf_statistics():
    rms, dc = noise.isf_stats(PHASE, np.sin(PHASE))
    assert rms == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert dc == pytest.approx(0, abs=1e-12)


def test_offset_sine_isf_statistics():
    rms, dc = noise.isf_stats(PHASE, 0.5 + np.sin(PHASE))
    assert dc == pytest.approx(0.5, rel=1e-6)
    assert rms == pytest.approx(np.sqrt(0.75), rel=1e-6)


def test_isf_out_of_order_phases_give_the_same_answer():
    order = np.random.default_rng(1).permutation(PHASE.size)
    assert noise.isf_stats(PHASE[order], np.cos(PHASE)[order]) == pytest.approx(
        noise.isf_stats(PHASE, np.cos(PHASE)))


@pytest.mark.parametrize("phase, gamma", [
    (PHASE, np.sin(PHASE)[:-1]),                        # lengths differ
    (PHASE + 2 * np.pi, np.sin(PHASE)),                 # outside one period
    (PHASE[:3], np.sin(PHASE[:3])),                     # too few points
    (PHASE[:16], np.sin(PHASE[:16])),                   # a quarter of the cycle
    (PHASE, np.where(PHASE > 1, np.nan, 1.0)),          # garbled value
])
def test_garbled_isf_fails(phase, gamma):
    with pytest.raises(ValueError):
        noise.isf_stats(phase, gamma)


# ----------------------------------------------------------------------------
# ISF to phase noise
# ----------------------------------------------------------------------------
def test_white_source_gives_hajimiri_level():
    # Gamma_rms^2 = 0.5, 4e-24 A^2/Hz, q_max = 1 fC at 1e7 rad/s: 1e-8, -80 dBc/Hz
    level = noise.white_phase_noise(1e7 / (2 * np.pi), 1 / np.sqrt(2), 4e-24, 1e-15)
    assert level == pytest.approx(-80.0, abs=0.01)


def test_white_level_falls_20_db_a_decade():
    levels = noise.white_phase_noise([1e5, 1e6], 0.7, 1e-23, 1e-15)
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-9)


def test_flicker_corner_from_gamma_dc():
    rms, dc, device_corner, white = 0.8, 0.2, 1e6, 1e-23
    corner = noise.flicker_corner(device_corner, rms, dc)
    assert corner == pytest.approx(62.5e3)
    white_level = noise.white_phase_noise(corner, rms, white, 1e-15)
    flicker_level = noise.flicker_phase_noise(corner, dc, white * device_corner, 1e-15)
    assert flicker_level == pytest.approx(white_level, abs=1e-9)


def test_stationary_ring_sources_match_hajimiri():
    gamma = 0.3 + np.sin(PHASE)
    q_max = 2e-15
    white = np.full(PHASE.size, 3e-24)
    flicker = np.full(PHASE.size, 3e-18)
    offset = np.array([1e4, 1e6])
    psd = noise.ring_phase_noise(offset, PHASE, gamma / q_max, white, flicker, stages=5)
    rms, dc = noise.isf_stats(PHASE, gamma)
    expected = 5 * (10 ** (noise.white_phase_noise(offset, rms, 3e-24, q_max) / 10)
                    + 10 ** (noise.flicker_phase_noise(offset, dc, 3e-18, q_max) / 10))
    assert noise.dbc(psd) == pytest.approx(10 * np.log10(expected), abs=1e-6)


def test_gated_flicker_source_sees_its_own_share_of_the_isf():
    # Noise only while sin is positive: the effective Gamma_dc is 1/pi.
    on = (PHASE < np.pi).astype(float)
    psd = noise.ring_phase_noise([1e3], PHASE, np.sin(PHASE), np.zeros(PHASE.size),
                                 on * 1.0)
    assert psd[0] * (2 * np.pi * 1e3) ** 2 * 1e3 == pytest.approx(1 / np.pi ** 2, rel=0.01)


def test_independent_halves_add_in_power():
    # Two sources on opposite halves of a sine ISF must not cancel.
    on = (PHASE < np.pi).astype(float)
    flicker = np.column_stack([on, 1 - on])
    psd = noise.ring_phase_noise([1e3], PHASE, np.sin(PHASE), np.zeros(PHASE.size), flicker)
    assert psd[0] * (2 * np.pi * 1e3) ** 2 * 1e3 == pytest.approx(2 / np.pi ** 2, rel=0.01)


def test_ring_sources_with_missing_rows_fail():
    with pytest.raises(ValueError):
        noise.ring_phase_noise([1e6], PHASE, np.sin(PHASE), np.ones(10), np.ones(PHASE.size))


# ----------------------------------------------------------------------------
# Kick measurement
# ----------------------------------------------------------------------------
def synthetic_kicks(shift_of, period=266.5e-12, spacing=8, kicks=24, charge=40e-18):
    """Edges of an oscillator kicked at stepped phases, with a slow drift."""
    kick_times, shifts, charges = [], [], []
    for number in range(kicks):
        phase = 2 * np.pi * (number + 0.5) / kicks
        kick_times.append((spacing * (number + 1) + phase / (2 * np.pi)) * period)
        shifts.append(shift_of(phase))
        charges.append(charge if number % 2 == 0 else -charge)
    kick_times, shifts, charges = map(np.array, (kick_times, shifts, charges))
    count = np.arange(spacing * (kicks + 2))
    offset = np.array([-np.sum(shifts[kick_times < count_time * period])
                       for count_time in count]) * period / (2 * np.pi)
    edges = count * period * (1 + 1e-8 * count) + offset + 1e-15 * (-1.0) ** count
    return edges, kick_times, charges, shifts


def test_kicks_recover_phase_shifts_and_phases():
    edges, kick_times, charges, shifts = synthetic_kicks(lambda x: 1e-3 * np.sin(x))
    phases, per_charge = noise.kick_response(edges, kick_times, charges, edges)
    assert phases == pytest.approx(2 * np.pi * (np.arange(24) + 0.5) / 24, abs=1e-2)
    assert per_charge * charges == pytest.approx(shifts, abs=2e-6)


def test_late_edges_give_a_negative_shift():
    edges, kick_times, charges, _ = synthetic_kicks(lambda x: -2e-3)
    _, per_charge = noise.kick_response(edges, kick_times, np.abs(charges), edges)
    assert np.all(per_charge < 0)
    assert per_charge * 40e-18 == pytest.approx(-2e-3, rel=1e-3)


def test_kicks_too_close_fail():
    edges, kick_times, charges, _ = synthetic_kicks(lambda x: 1e-3, spacing=2)
    with pytest.raises(ValueError, match="settled edges"):
        noise.kick_response(edges, kick_times, charges, edges)


def test_kicks_without_charges_fail():
    edges, kick_times, charges, _ = synthetic_kicks(lambda x: 1e-3)
    with pytest.raises(ValueError):
        noise.kick_response(edges, kick_times, charges[:-1], edges)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def test_flat_spectrum_integrates_in_closed_form():
    # -100 dBc/Hz from 10 kHz to 125 MHz at 3.75 GHz: sqrt(2e-10 * 124.99e6) rad
    freq = np.geomspace(1e3, 1e9, 50)
    psd = noise.from_dbc(np.full(freq.size, -100.0))
    jitter = noise.rms_jitter(freq, psd, 3.75e9, 1e4, 125e6)
    assert jitter == pytest.approx(np.sqrt(2e-10 * (125e6 - 1e4)) / (2 * np.pi * 3.75e9),
                                   rel=1e-3)
    assert jitter == pytest.approx(6.71e-12, rel=1e-3)


def test_falling_spectrum_integrates_in_closed_form():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    freq = np.geomspace(1e3, 1e9, 13)
    phase = noise.integrated_phase(freq, 1e2 / freq ** 2, 1e4, 125e6)
    assert phase == pytest.approx(1e2 * (1 / 1e4 - 1 / 125e6), rel=1e-3)


@pytest.mark.parametrize("freq, psd", [
    (np.geomspace(1e5, 1e9, 20), np.ones(20)),          # starts above 10 kHz
    (np.geomspace(1e3, 1e8, 20), np.ones(20)),          # ends under 125 MHz
    (np.geomspace(1e3, 1e9, 20), np.ones(19)),          # lengths differ
    (np.geomspace(1e3, 1e9, 20)[::-1], np.ones(20)),    # decreasing
    (np.geomspace(1e3, 1e9, 20), -np.ones(20)),         # negative density
])
def test_garbled_spectrum_fails(freq, psd):
    with pytest.raises(ValueError):
        noise.rms_jitter(freq, psd, 3.75e9, 1e4, 125e6)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
def test_reference_sources_pass_times_n_in_band_and_fall_outside():
    low, high = noise.reference_transfer([1e3, 1e9], ICP, FILT, KVCO, RATIO)
    assert abs(low) == pytest.approx(RATIO, rel=1e-3)
    assert abs(high) < 0.05 * RATIO


def test_pump_gain_refers_current_to_phase():
    low = noise.pump_transfer([1e3], ICP, FILT, KVCO, RATIO)
    assert abs(low[0]) == pytest.approx(2 * np.pi * RATIO / ICP, rel=1e-3)
    doubled = noise.pump_transfer([1e3], 2 * ICP, FILT, KVCO, RATIO)
    assert abs(doubled[0]) == pytest.approx(abs(low[0]) / 2, rel=1e-3)


def test_oscillator_noise_is_high_pass():
    low, high = noise.oscillator_transfer([1e3, 1e9], ICP, FILT, KVCO, RATIO)
    gain = loop.open_loop(1e3, ICP, FILT, KVCO, RATIO)
    assert abs(low) == pytest.approx(1 / abs(gain), rel=1e-3)
    assert abs(high) == pytest.approx(1, abs=0.02)


def test_resistor_noise_is_band_pass():
    freq = np.geomspace(1e3, 1e9, 200)
    gain = np.abs(noise.resistor_transfer(freq, ICP, FILT, KVCO, RATIO))
    ugb, _ = loop.crossover(ICP, FILT, KVCO, RATIO)
    assert 0.3 * ugb < freq[np.argmax(gain)] < 3 * ugb
    # well inside the loop: 4 pi^2 f N C1 / Icp
    assert gain[0] == pytest.approx(4 * np.pi ** 2 * 1e3 * RATIO * FILT.c1 / ICP, rel=0.02)
    assert gain[-1] < 1e-3 * gain.max()


def test_control_noise_is_band_pass():
    freq = np.array([1e3, 2e6, 1e9])
    gain = np.abs(noise.control_transfer(freq, ICP, FILT, KVCO, RATIO))
    assert gain[1] > 10 * gain[0] and gain[1] > 10 * gain[2]
    assert gain[2] == pytest.approx(KVCO / 1e9, rel=0.02)


# ----------------------------------------------------------------------------
# Source densities
# ----------------------------------------------------------------------------
def test_resistor_density():
    # 8.4 kohm at 100 C
    assert noise.resistor_psd(8.4e3, 100.0) == pytest.approx(
        4 * 1.380649e-23 * 373.15 * 8.4e3, rel=1e-9)
    assert np.sqrt(noise.resistor_psd(1e3, 16.85)) == pytest.approx(4.0e-9, rel=1e-3)


def test_gated_density_scales_white_by_duty_and_flicker_by_its_square():
    assert noise.gated_psd(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert noise.gated_psd(0.0, 1.0, 0.01) == pytest.approx(1e-4)
    with pytest.raises(ValueError):
        noise.gated_psd(1.0, 1.0, 0.0)


def test_edge_jitter_returns_its_own_rms_through_a_unit_band():
    # White edge jitter sampled at 250 MHz, integrated over the Nyquist band
    psd = noise.edge_jitter_psd(1e-12, 250e6)
    freq = np.geomspace(1.0, 125e6, 100)
    jitter = noise.rms_jitter(freq, np.full(freq.size, psd), 250e6, 1.0, 125e6)
    assert jitter == pytest.approx(1e-12, rel=1e-3)


def test_node_jitter():
    # 1 fF at 100 C holds 2.27 mV rms, read at 35 mV/ps
    assert noise.node_jitter(100.0, [1e-15], [35e-3 / 1e-12]) == pytest.approx(
        6.49e-14, rel=2e-3)
    with pytest.raises(ValueError):
        noise.node_jitter(100.0, [0.0], [1.0])


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise as bench  # noqa: E402
from model import ngspice  # noqa: E402

def spectrum(rd=0.1e-12):
    """A two-point noise plot: ninp with four generators, and nbias_off."""
    names = ["onoise_n.x.ninp", "onoise_n.x.ninp_1overf", "onoise_n.x.ninp_id",
             "onoise_n.x.ninp_rd", "onoise_n.x.nbias_off", "onoise_spectrum"]
    rows = []
    for freq, flicker, channel in ((1e5, 6.32e-12, 2.2e-12), (1e6, 2e-12, 2.2e-12)):
        generators = [flicker, channel, rd]
        total = np.sqrt(sum(value ** 2 for value in generators))
        rows.append([freq, total, *generators, 1e-12, total])
    lines = ["Title: probe", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names) + 1}", "No. Points: 2",
             "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index + 1}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


SPECTRUM = spectrum()


def test_device_noise_splits_white_and_flicker(tmp_path):
    (tmp_path / "point.raw").write_text(SPECTRUM)
    devices, rejected = bench.device_noise(bench.read_spectra(tmp_path / "point.raw"), 1e6)
    assert set(devices) == {"n.x.ninp", "n.x.nbias_off"}
    white, flicker = devices["n.x.ninp"]
    assert white == pytest.approx(2.2e-12 ** 2 + 0.1e-12 ** 2, rel=1e-6)
    assert flicker == pytest.approx(4e-24 * 1e6, rel=1e-6)
    assert devices["n.x.nbias_off"] == pytest.approx((1e-24, 0.0))
    assert rejected == 0


def test_glitching_series_resistance_generator_is_rejected(tmp_path):
    (tmp_path / "point.raw").write_text(spectrum(rd=4e-9))
    devices, rejected = bench.device_noise(bench.read_spectra(tmp_path / "point.raw"), 1e6)
    assert rejected == 2
    assert devices["n.x.ninp"][0] == pytest.approx(2.2e-12 ** 2, rel=1e-3)


def test_device_noise_off_the_sweep_fails(tmp_path):
    (tmp_path / "point.raw").write_text(SPECTRUM)
    with pytest.raises(ngspice.SimulationError):
        bench.device_noise(bench.read_spectra(tmp_path / "point.raw"), 3e6)


@pytest.mark.parametrize("text", [
    SPECTRUM.replace("Noise Spectral Density Curves", "Integrated Noise"),
    SPECTRUM.replace("No. Points: 2", "No. Points: 3"),
    SPECTRUM.replace("e-12", "e-1x", 1),
])
def test_garbled_spectrum_file_fails(tmp_path, text):
    (tmp_path / "point.raw").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        bench.read_spectra(tmp_path / "point.raw")


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        bench.read_spectra(tmp_path / "point.raw")


def test_slew_of_a_known_ramp_on_both_edges():
    time = np.linspace(0, 4e-9, 40001)
    # triangle: rises at 0.7 V / 100 ps, falls at 0.7 V / 300 ps
    phase = np.mod(time, 400e-12)
    wave = np.where(phase < 100e-12, 0.7 * phase / 100e-12, 0.7 * (400e-12 - phase) / 300e-12)
    assert bench.slew_at(time, wave, 0.35, True) == pytest.approx(7e9, rel=1e-2)
    assert bench.slew_at(time, wave, 0.35, False) == pytest.approx(7e9 / 3, rel=1e-2)


@pytest.mark.parametrize("rise, fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_slower_edge_is_taken_in_either_order(rise, fall):
    time = np.linspace(0, 4e-9, 40001)
    phase = np.mod(time, rise + fall)
    wave = np.where(phase < rise, 0.7 * phase / rise, 0.7 * (rise + fall - phase) / fall)
    assert bench.slower_slew(time, wave, 0.35) == pytest.approx(0.7 / 300e-12, rel=1e-2)


def test_slew_without_crossings_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        bench.slew_at(time, np.full(100, 0.1), 0.35)


def test_scaled_cell_scales_only_the_named_devices():
    block = [".subckt naiad_vi a b",
             "Ntunn itune g vss vss nmos_lvt nfin=2 l=42n asej={2*jarea} pdej={2*jperim} "
             "delvtrand={mm*mmsig1/sqrt(2)*x}",
             "Nbias ibias ibias vss vss nmos_slvt nfin=4 l=42n asej={4*jarea} delvtrand={mm/sqrt(4)}",
             ".ends naiad_vi"]
    lines = bench.scaled_cell(block, 3, ("ntunn",))
    assert "nfin=6 " in lines[1] and "sqrt(6)" in lines[1]
    assert "asej={6*jarea}" in lines[1] and "pdej={6*jperim}" in lines[1]
    assert lines[2] == block[2]


def test_quiet_gates_filter_only_the_floor_and_offset():
    block = [".subckt naiad_vi vctrl itune ibias pd vdd vss",
             "Nfloor itune ibias vss vss nmos_slvt nfin=4 l=42n",
             "Noffs itune pd_b vss vss nmos_lvt nfin=7 l=42n",
             "Ntunn itune tune_gate vss vss nmos_lvt nfin=2 l=42n",
             ".ends naiad_vi"]
    lines = bench.quiet_gates(block)
    assert lines[1].split()[2] == "floor_quiet" and lines[2].split()[2] == "offset_quiet"
    assert lines[3] == block[3]
    assert "Rfloor_quiet ibias floor_quiet {1meg*rscale}" in lines
    assert lines[-1] == ".ends naiad_vi"


def test_glitched_bias_point_is_found():
    caps = np.array([50e-15, 60e-15, 1.3e-7, 45e-15, 70e-15, 48e-15])
    white = np.array([1e-23, 5e-23, 1e9, 2e-23, 8e-23, 1e-23])
    sources = {"n.xdrive.nstp": np.column_stack([white, np.zeros(6)])}
    assert list(bench.glitched(caps, sources)) == [2]


def test_spread_of_a_real_cycle_is_not_a_glitch():
    # capacitance within 30 % and white noise within 20x over the cycle
    caps = np.array([33e-15, 35e-15, 29e-15, 30e-15, 38e-15, 34e-15])
    white = np.array([1e-24, 5e-24, 2e-23, 2e-24, 8e-24, 1e-24])
    sources = {"a": np.column_stack([white, np.zeros(6)]),
               "b": np.column_stack([white[::-1], np.zeros(6)])}
    assert bench.glitched(caps, sources).size == 0


def test_noise_glitch_alone_is_found():
    caps = np.full(6, 40e-15)
    white = np.array([1e-23, 1e-23, 1e-23, 1e-23, 1e-23, 5e-20])
    assert list(bench.glitched(caps, {"a": np.column_stack([white, np.zeros(6)])})) == [5]


def ring_waves(supply):
    time = np.linspace(0, 4e-9, 8001)
    ring = 0.35 + 0.35 * np.sin(2 * np.pi * time / 266e-12)
    return {"time": time, "ring1": ring, "supply": supply(time)}


def test_supply_current_over_whole_cycles():
    # -1 mA with a ripple at the ring's own period averages to 1 mA
    waves = ring_waves(lambda t: -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * t / 266e-12)))
    assert bench.supply_current(waves, [3.5e-9], 0.7) == pytest.approx(1e-3, rel=1e-3)


def test_supply_current_before_the_ring_runs_fails():
    waves = ring_waves(lambda t: -1e-3 + 0 * t)
    with pytest.raises(ValueError):
        bench.supply_current(waves, [0.5e-9], 0.7)


# ----------------------------------------------------------------------------
# ISF kicks shared between runs
# ----------------------------------------------------------------------------
def test_kick_schedule_pairs_opposite_kicks_at_stepped_phases():
    period = 1 / 3.75e9
    times, charges = bench.kick_schedule(period, 2e-15)
    spacing = bench.KICK_SPACING * period
    assert times.size == charges.size == 2 * bench.KICK_PHASES
    assert times[:3] == pytest.approx([bench.KICK_START,
                                       bench.KICK_START + spacing,
                                       bench.KICK_START + 2 * spacing
                                       + period / bench.KICK_PHASES], abs=1e-18)
    assert list(charges[:4]) == [2e-15, -2e-15, 2e-15, -2e-15]


def test_kick_schedules_of_parts_cover_every_phase_step_once():
    period = 1 / 3.75e9
    spacing = bench.KICK_SPACING * period
    steps = []
    for part in (range(0, 10), range(10, 20)):
        times, charges = bench.kick_schedule(period, 2e-15, part)
        # each part starts at KICK_START, a phase step after it
        assert times[0] == pytest.approx(bench.KICK_START
                                         + part[0] * period / bench.KICK_PHASES, abs=1e-18)
        offsets = times - bench.KICK_START - spacing * np.arange(times.size)
        steps += list(np.round(offsets / (period / bench.KICK_PHASES)).astype(int)[::2])
        assert np.all(charges[::2] > 0) and np.all(charges[1::2] < 0)
    assert steps == list(range(bench.KICK_PHASES))


# ----------------------------------------------------------------------------
# Lock point's band
# ----------------------------------------------------------------------------
# band 14 and 15 at vmid at ss (design review R45): band 14 lies nearer
# 3.75 GHz in ratio, and the band search takes band 15
R45_CENTRE = {13: 3.33e9, 14: 3.594e9, 15: 3.920e9}


def test_lock_band_is_the_band_search_band(capsys):
    for order in (R45_CENTRE, dict(reversed(list(R45_CENTRE.items())))):
        assert bench.lock_band(order) == 15
        assert capsys.readouterr().out == "sequencer_band = 15\n"


def test_lock_point_from_a_table_takes_the_band_search_band(monkeypatch, tmp_path, capsys):
    table = loop.Oscillator([0.15, 0.35, 0.55],
                            {band: [freq * 0.95, freq, freq * 1.05]
                             for band, freq in R45_CENTRE.items()})
    gains = []

    def ring_points(header, netlist, folder, start, points):
        gains.append(points)
        return {(band, vctrl): table.freq(band, vctrl) for band, vctrl in points}

    monkeypatch.setattr(bench, "ring_points", ring_points)
    band, vctrl, freq, kvco = bench.lock_point("h", "n", tmp_path, ({"vmid": 0.35}, {}), 0.7,
                                               table)
    assert band == 15 and all(code == 15 for points in gains for code, _ in points)
    assert table.freq(15, vctrl) == pytest.approx(3.75e9, rel=1e-3)
    assert "sequencer_band = 15" in capsys.readouterr().out


def test_lock_band_out_of_reach_fails():
    with pytest.raises(ValueError, match="N = 15"):
        bench.lock_band({band: freq * 0.8 for band, freq in R45_CENTRE.items()})
