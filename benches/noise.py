#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py : jitter estimate by source at one corner
# ----------------------------------------------------------------------------
"""Ring noise from its ISF and .noise at the cycle's bias points, the other
sources from .noise of their blocks, each shaped by its own transfer in the
narrow-gear loop. The reference is taken as noiseless.

ngspice has no periodic noise analysis, so every figure here is an estimate
from simulated sensitivities and device noise.
"""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from model import loop as phase_model, ngspice, noise, oscillator  # noqa: E402

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET_HZ     = 3.75e9
RATIO         = 15
REF_PERIOD    = 4e-9
BAND_LOW      = 10e3        # integration band
BAND_HIGH     = 125e6
STAGES        = 5
GAIN_STEP     = 0.02        # V either side of the lock point
# One cycle after a kick was enough for the phase to settle, and 100 steps a
# cycle moved Gamma_rms by 1.1 % against 200 (ss), so the ISF run is short.
KICK_PHASES   = 20          # each kicked with both signs
KICK_SPACING  = 3           # cycles between kicks
KICK_SETTLE   = 1           # cycles skipped after a kick
KICK_SHARE    = 0.015       # of the node's charge at mid-rail
KICK_LINEAR   = 0.2         # largest gap of a kick pair over the ISF's peak
KICK_HALF     = 2e-12       # half the base of the triangular kick
KICK_START    = 2e-9
STEPS_CYCLE   = 100
BIAS_POINTS   = 16
CAP_SPREAD    = 4           # a bias point's capacitance over the cycle's median
NOISE_SPREAD  = 100         # and its white noise
RETRIES       = 3
SPOT_HZ       = 1e6         # device noise is read here
RESET_DELAY   = 40e-12      # pump on-time in lock, both switches
PATH_NODES    = 28          # switching nodes from ring to pump switch, both inputs
NODE_CAP      = 1e-15       # a few gate fins and the wire
CURVE_HZ      = np.geomspace(1e3, 1e9, 241)
SOURCES       = ("ring", "vi_bias", "pump", "filter", "divider_detector")
DEVICE_NOISE  = re.compile(r"^onoise_([a-z]\.[^ ]+?)(_1overf)?$")
GLITCH        = 100         # series-resistance generator over channel noise
GENERATORS    = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg",
                 "rs", "thermal")


# ----------------------------------------------------------------------------
# Deck helpers
# ----------------------------------------------------------------------------
def header_value(header, pattern, name):
    match = re.search(pattern, Path(header).read_text(), re.I | re.M)
    if not match:
        raise ngspice.SimulationError(f"{header}: no {name}")
    return float(match.group(1))


def corner(header):
    return {
        "temp": header_value(header, r"^\.temp\s+([-+0-9.eE]+)", "temperature"),
        "rscale": header_value(header, r"^\.param\s+rscale\s*=\s*([-+0-9.eE]+)", "rscale"),
        "cscale": header_value(header, r"^\.param\s+cscale\s*=\s*([-+0-9.eE]+)", "cscale"),
    }


def nodeset_lines(nodes):
    return [line.replace(".ic ", ".nodeset ", 1) for line in common.ic_lines(nodes)]


def band_levels(band, vdd):
    return [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]


def read_spectra(path):
    """Vectors of one noise spectrum plot in an ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"missing noise file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header, start = {}, None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if start is None or header.get("Plotname") != "Noise Spectral Density Curves":
        raise ngspice.SimulationError(f"{path}: not a noise spectrum")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + index].split()[1] for index in range(count)]
        values = np.array(" ".join(lines[start + count + 1:]).split(), dtype=float)
        table = values.reshape(points, count + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise ngspice.SimulationError(f"{path}: garbled noise file") from error
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_vectors(spectra):
    """{device: (total, flicker or None)} of the per-device noise vectors,
    and the number of points at which a generator was rejected.

    A name such as n.xvi.nbias_off is a device, and n.xdrive.ninp_id one of
    a device's generators, told apart by the generator names.
    """
    totals, generators = {}, {}
    for name, values in spectra.items():
        match = DEVICE_NOISE.match(name)
        if not match:
            continue
        device, generator = match.group(1), match.group(2)
        stem, _, suffix = device.rpartition("_")
        if generator == "_1overf":
            generators.setdefault(device, {})["1overf"] = values
        elif suffix in GENERATORS and stem:
            generators.setdefault(stem, {})[suffix] = values
        else:
            totals[device] = values
    if not totals:
        raise ngspice.SimulationError("no per-device noise in the spectrum")

    # The kit's BSIM-CMG at a few bias points gives a drain or source
    # resistance generator orders above its channel's thermal noise and
    # above the rest of the circuit together, which no series resistance
    # can give. Such a generator is taken out of its device and counted.
    output = spectra["onoise_spectrum"] ** 2
    result, rejected = {}, 0
    for device, total in totals.items():
        parts = generators.get(device, {})
        power = total ** 2
        channel = parts.get("id")
        for name in ("rd", "rs"):
            if name in parts and channel is not None:
                generator = parts[name] ** 2
                bad = ((generator > GLITCH * channel ** 2)
                       & (generator > GLITCH * (output - generator)))
                power = np.where(bad, power - generator, power)
                rejected += int(np.count_nonzero(bad))
        result[device] = (np.sqrt(np.maximum(power, 0.0)), parts.get("1overf"))
    return result, rejected


def device_noise(spectra, spot):
    """White density and flicker coefficient (S = K / f) of every device at
    spot, and the count of rejected generator points."""
    freq = spectra["frequency"]
    index = int(np.argmin(np.abs(np.log(freq / spot))))
    if abs(np.log(freq[index] / spot)) > 0.01:
        raise ngspice.SimulationError(f"no noise point at {spot:g} Hz")
    devices, rejected = device_vectors(spectra)
    result = {}
    for device, (total, flicker) in devices.items():
        excess = 0.0 if flicker is None else flicker[index] ** 2
        result[device] = (max(total[index] ** 2 - excess, 0.0), excess * freq[index])
    return result, rejected


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
def ring_points(header, netlist, folder, start, points):
    return common.run_points(header, netlist, folder, points, start)


def lock_band(centre):
    """Band that the band search takes for RATIO from every band at vmid."""
    return common.confirm_band(common.sequencer_band(centre, RATIO), centre, RATIO)


def lock_point(header, netlist, folder, start, vdd, table=None):
    """Band, control voltage, frequency and local gain (Hz/V) at the target.

    The band is the band search's, from table's curves at vmid where a
    table is given and from every band measured at vmid otherwise.
    """
    vmid = start[0]["vmid"]
    if table is not None:
        band = lock_band({code: table.freq(code, vmid) for code in table.table})
        guess = table.vctrl_for(band, TARGET_HZ) or vmid
    else:
        band = lock_band(common.band_centres(header, netlist, folder / "bands", start, vmid))
        guess = vmid
    for attempt in range(3):
        low, high = round(guess - GAIN_STEP, 4), round(guess + GAIN_STEP, 4)
        freqs = ring_points(header, netlist, folder / f"gain{attempt}", start,
                            [(band, low), (band, high)])
        f_low, f_high = freqs[(band, low)], freqs[(band, high)]
        slope = np.log(f_high / f_low) / (high - low)
        vctrl = low + np.log(TARGET_HZ / f_low) / slope
        if abs(vctrl - guess) <= GAIN_STEP:
            return band, round(float(vctrl), 4), TARGET_HZ, TARGET_HZ * slope
        if not 0 <= vctrl <= vdd:
            break
        guess = vctrl
    raise ngspice.SimulationError(f"band {band} does not reach {TARGET_HZ:g} Hz near {guess:.3f} V")


# ----------------------------------------------------------------------------
# ISF run
# ----------------------------------------------------------------------------
ISF_VECTORS = ["v(xring.ring1)", "v(xring.ring5)", "v(xring.ring2)", "v(itune)",
               "v(xring.nbias)", "v(xring.xstage1.top)", "v(xring.xstage1.bot)", "i(vdd)"]
ISF_COLUMNS = ["ring1", "ring5", "ring2", "itune", "nbias", "top", "bot", "supply"]


def kick_schedule(period, charge, steps=range(KICK_PHASES)):
    """Kick times and charges: pairs of opposite sign at the stepped phases of steps."""
    times, charges = [], []
    for index, step in enumerate(steps):
        for sign in (1, -1):
            number = 2 * index + (sign < 0)
            times.append(KICK_START + number * KICK_SPACING * period
                         + step * period / KICK_PHASES)
            charges.append(sign * charge)
    return np.array(times), np.array(charges)


def kick_source(times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = charge / KICK_HALF
        points += [f"{time - KICK_HALF:.6e} 0", f"{time:.6e} {peak:.6e}",
                   f"{time + KICK_HALF:.6e} 0"]
    lines = ["* charge kicks into the first stage's output", "Ikick 0 xring.ring1 PWL("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return lines


def isf_runs(header, netlist, folder, start, vdd, band, vctrl, freq):
    """The kicks' phase steps shared between runs side by side, one a slot of
    the pool, each from the same start. Returns [(waves, times, charges)]."""
    period = 1 / freq
    charge = kick_charge(header, netlist, folder, vdd, band)
    parts = min(common.pool_size(), KICK_PHASES)
    cuts = [round(index * KICK_PHASES / parts) for index in range(parts + 1)]
    schedules = [kick_schedule(period, charge, range(low, high))
                 for low, high in zip(cuts, cuts[1:])]
    folders = [Path(folder)] if parts == 1 else [Path(folder) / f"part{index}"
                                                 for index in range(parts)]
    with ThreadPoolExecutor(max_workers=parts) as pool:
        return list(pool.map(lambda job: isf_run(header, netlist, job[0], start, vdd, band,
                                                 vctrl, period, *job[1]),
                             zip(folders, schedules)))


def isf_run(header, netlist, folder, start, vdd, band, vctrl, period, times, charges):
    stop = times[-1] + (KICK_SPACING + 1) * period
    step = f"{period / STEPS_CYCLE:.4e}"
    lines = common.deck_head(header, netlist, vdd, start[0])
    control = lines.index(".control")
    lines[control:control] = kick_source(times, charges)
    lines += band_levels(band, vdd)
    lines += [f"alter vctrl dc={vctrl:.6f}",
              f"tran {step} {stop:.6e} 0 {step}",
              "wrdata isf.txt " + " ".join(ISF_VECTORS),
              "echo naiad_run_complete", ".endc", ".end", ""]
    common.run_quick_start(lines, folder, "isf")
    waves = ngspice.read_wrdata(Path(folder) / "isf.txt", ISF_COLUMNS)
    # the kicks' breakpoints repeat a few time points
    fresh = np.concatenate([[True], np.diff(waves["time"]) > 0])
    waves = {name: wave[fresh] for name, wave in waves.items()}
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{folder}: the ISF run stopped at {waves['time'][-1]:g} s")
    return waves, times, charges


def isf_figures(waves, times, charges, vdd):
    """Sensitivity Gamma / q_max against phase, pairs of opposite kicks averaged."""
    rises = oscillator.rising_crossings(waves["time"], waves["ring1"], vdd / 2)
    # The ring's first periods after the start still move, so the fit
    # begins one kick spacing before the first kick.
    settled = rises[rises > 2 * times[0] - times[1]]
    phases, per_charge = noise.kick_response(settled, times, charges, rises, KICK_SETTLE)
    pairs = phases.reshape(-1, 2)
    paired = np.angle(np.exp(1j * pairs).mean(axis=1)) % (2 * np.pi)
    sensitivity = per_charge.reshape(-1, 2).mean(axis=1)
    asymmetry = np.ptp(per_charge.reshape(-1, 2), axis=1).max() / np.abs(sensitivity).max()
    if asymmetry > KICK_LINEAR:
        raise ValueError(f"opposite kicks differ by {100 * asymmetry:.0f} % of the ISF's peak")
    free = rises[rises < times[0]]
    period = float(np.mean(np.diff(free[-5:])))
    return paired, sensitivity, period, float(asymmetry)


def slew_at(time, wave, level, rising=True):
    """Median slope through level over the wave's crossings."""
    slope = np.gradient(wave, time)
    above = wave >= level
    cross = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    if cross.size < 3:
        raise ValueError("fewer than three crossings for a slew rate")
    return float(np.median(np.abs(slope[cross])))


def slower_slew(time, wave, level):
    return min(slew_at(time, wave, level, rising) for rising in (True, False))


def bias_points(waves, times, period, vdd, phases=None):
    """Node voltages of the first stage at phases of one cycle, evenly
    spaced unless given."""
    rises = oscillator.rising_crossings(waves["time"], waves["ring1"], vdd / 2)
    rise = rises[rises < times[0] - period][-1]
    if phases is None:
        phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    at = rise + phases / (2 * np.pi) * period
    return phases, {name: np.interp(at, waves["time"], waves[name]) for name in ISF_COLUMNS}


# ----------------------------------------------------------------------------
# Ring stage noise at bias points
# ----------------------------------------------------------------------------
def stage_lines(header, netlist, vdd, band, first):
    """A stage and its load stage, every node around them held by a source."""
    banks = [0 if band >> bit & 1 else vdd for bit in range(4)]
    lines = [
        "ring stage frozen at bias points of its cycle",
        f".include {header}",
        f".include {netlist}",
        f"Vdd   vdd   0 {vdd}",
    ]
    lines += [f"Vbank{bit} bank{bit} 0 {level}" for bit, level in enumerate(banks)]
    lines += [
        f"Vin   in    0 {first['ring5']:.6f}",
        f"Vout  out   0 dc {first['ring1']:.6f} ac 1",
        f"Vnext next  0 {first['ring2']:.6f}",
        f"Vp    pbias 0 {first['itune']:.6f}",
        f"Vn    nbias 0 {first['nbias']:.6f}",
        "Xdrive in  out  bank0 bank1 bank2 bank3 pbias nbias vdd 0 naiad_ring_stage",
        "Xload  out next bank0 bank1 bank2 bank3 pbias nbias vdd 0 naiad_ring_stage",
        "Cw_out out 0 {cwire}",
        "Hsense sense 0 Vout 1",
        ".option rshunt=1e10",
        ".control",
        "set filetype=ascii",
    ]
    return lines


def kick_charge(header, netlist, folder, vdd, band):
    """Kick size: a fixed share of the first stage's node charge at mid-rail."""
    middle = {name: vdd / 2 for name in ("ring5", "ring1", "ring2", "itune", "nbias")}
    lines = stage_lines(header, netlist, vdd, band, middle)
    lines += ["ac lin 1 1e9 1e9", "let cap = abs(imag(i(vout)))/(2*pi*1e9)",
              'echo "cap = $&cap"', "echo naiad_run_complete", ".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), folder, name="charge")
    if not figures.get("cap", 0) > 0:
        raise ngspice.SimulationError(f"{folder}: no node capacitance")
    return KICK_SHARE * figures["cap"] * vdd


def stage_noise(header, netlist, folder, vdd, band, points):
    """Per-device noise into the first stage's output at each bias point.

    The stage and its load stage are frozen at each point, with the input,
    output, next output and both starving gates held by sources. Returns
    the node capacitance at each point, {device: (white, flicker)} arrays
    and the count of rejected generator points.
    """
    count = len(points["ring1"])
    first = {name: values[0] for name, values in points.items()}
    lines = stage_lines(header, netlist, vdd, band, first)
    for index in range(count):
        lines += [f"alter vin dc={points['ring5'][index]:.6f}",
                  f"alter vout dc={points['ring1'][index]:.6f}",
                  f"alter vnext dc={points['ring2'][index]:.6f}",
                  f"alter vp dc={points['itune'][index]:.6f}",
                  f"alter vn dc={points['nbias'][index]:.6f}",
                  "ac lin 1 1e9 1e9",
                  f"let cap{index} = abs(imag(i(vout)))/(2*pi*1e9)",
                  f'echo "cap{index} = $&cap{index}"',
                  "noise v(sense) vout dec 2 1e5 1e8 1",
                  f"setplot noise{2 * index + 1}",
                  f"write point{index}.raw"]
    lines += ["echo naiad_run_complete", ".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), folder, name="stage")
    caps = np.array([figures[f"cap{index}"] for index in range(count)])
    sources, rejected = {}, 0
    for index in range(count):
        spectra = read_spectra(Path(folder) / f"point{index}.raw")
        devices, glitches = device_noise(spectra, SPOT_HZ)
        rejected += glitches
        for device, values in devices.items():
            name = device if device.startswith("n.xdrive.") else "load"
            entry = sources.setdefault(name, np.zeros((count, 2)))
            entry[index] += values
    return caps, sources, rejected


def glitched(caps, sources):
    """Bias points whose node capacitance or white noise leaves the cycle's range.

    At a few bias points the kit's BSIM-CMG returns a small-signal solution
    orders off its neighbours (a capacitance of 0.1 uF on a 50 fF node).
    """
    caps = np.asarray(caps, dtype=float)
    white = sum(values[:, 0] for values in sources.values())
    scale = np.median(caps)
    return np.nonzero(~np.isfinite(caps) | (caps <= 0) | (caps > CAP_SPREAD * scale)
                      | (caps < scale / CAP_SPREAD)
                      | ~(white <= NOISE_SPREAD * np.median(white)))[0]


def stage_noise_checked(header, netlist, folder, vdd, band, waves, times, period):
    """Stage noise at every bias point, glitched points taken again a little
    later in the cycle. Returns phases, capacitances, sources, the count of
    rejected generator points and the count of points moved."""
    phases, points = bias_points(waves, times, period, vdd)
    caps, sources, rejected = stage_noise(header, netlist, folder, vdd, band, points)
    moved = 0
    for attempt in range(1, RETRIES + 1):
        bad = glitched(caps, sources)
        if bad.size == 0:
            return phases, caps, sources, rejected, moved
        phases[bad] += attempt * np.pi / (2 * BIAS_POINTS * RETRIES)
        _, again = bias_points(waves, times, period, vdd, phases[bad])
        new_caps, new_sources, glitches = stage_noise(
            header, netlist, Path(folder) / f"retry{attempt}", vdd, band, again)
        caps[bad] = new_caps
        for name, values in new_sources.items():
            sources.setdefault(name, np.zeros((phases.size, 2)))[bad] = values
        rejected += glitches
        moved += bad.size
    raise ngspice.SimulationError(f"{folder}: bias points {list(glitched(caps, sources))} "
                                  f"still glitched after {RETRIES} moves")


# ----------------------------------------------------------------------------
# V-to-I, bias and ring mirrors
# ----------------------------------------------------------------------------
def mirror_deck(header, cells, start, vdd, vctrl, drains, gains=None):
    """Bias, V-to-I and the ring's mirrors with a replica of each starving device."""
    top = common.top_lines(vdd, quiet=True)
    top = [f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1" if line.startswith("Vctrl") else line
           for line in top]
    lines = ["V-to-I and mirrors at the lock point", f".include {header}", f".include {cells}"]
    lines += top
    lines += [
        "* replicas of the starving devices, drains held at their mean",
        f"Nrep_p rep_p itune vdd vdd pmos_slvt nfin=12 l=42n {common.junctions(12)} "
        "delvtrand={mm*mmsig1/sqrt(12)*agauss(0,1,1)}",
        f"Nrep_n rep_n xring.nbias 0 0 nmos_slvt nfin=6 l=42n {common.junctions(6)} "
        "delvtrand={mm*mmsig1/sqrt(6)*agauss(0,1,1)}",
        f"Vrep_p rep_p 0 {drains[0]:.6f}",
        f"Vrep_n rep_n 0 {drains[1]:.6f}",
    ]
    if gains is not None:
        lines += ["* half the fractional change of each replica's current",
                  f"Hrep_p half 0 Vrep_p {gains[0]:.6e}",
                  f"Hrep_n mean half Vrep_n {gains[1]:.6e}"]
    lines += nodeset_lines(start[0])
    lines += [".option rshunt=1e10", ".control", "set filetype=ascii"]
    if gains is None:
        lines += ["op", 'echo "rep_p = $&i(vrep_p)"', 'echo "rep_n = $&i(vrep_n)"']
    else:
        lines += ["noise v(mean) vctrl dec 5 1e3 1e9 1", "setplot noise1", "write mirrors.raw"]
    lines += ["echo naiad_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def mirror_noise(header, netlist, folder, start, vdd, vctrl, drains):
    """Control-referred noise (V^2/Hz) of the V-to-I and bias, and of the
    ring's mirrors, and the modelled fractional gain against the control."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    # a naiad_ring in the netlist comes first, as it does in ngspice
    rings = Path(netlist).read_text() + (ROOT / "spice" / "naiad_ring.sp").read_text()
    cells.write_text(Path(netlist).read_text() + common.ring_mirrors(rings))
    figures = ngspice.run(mirror_deck(header, cells, start, vdd, vctrl, drains), folder, "op")
    current_p, current_n = figures["rep_p"], -figures["rep_n"]
    if current_p <= 0 or current_n <= 0:
        raise ngspice.SimulationError(f"{folder}: replica currents {current_p:g}, {current_n:g}")
    gains = (0.5 / current_p, -0.5 / current_n)
    ngspice.run(mirror_deck(header, cells, start, vdd, vctrl, drains, gains), folder, "noise")
    spectra = read_spectra(folder / "mirrors.raw")
    freq = spectra["frequency"]
    gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]
    groups = {"vi_bias": np.zeros(freq.size), "ring": np.zeros(freq.size)}
    devices, rejected = device_vectors(spectra)
    for device, (total, _) in devices.items():
        if device.startswith(("n.xvi.", "n.xbias.", "r.xbias.", "c.xbias.")):
            groups["vi_bias"] += (total / gain) ** 2
        elif device.startswith(("n.xring.", "c.xring.")):
            groups["ring"] += (total / gain) ** 2
    return (freq, groups, float(np.median(gain[freq <= 1e6])), (current_p, current_n),
            rejected)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def pump_noise(header, netlist, folder, start, vdd, vctrl):
    """Output current noise with both switches on, and the code-1 current."""
    lines = ["pump with both switches on at the lock point",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'naiad_cp.sp'}",
             f"Vdd   vdd   0 {vdd}",
             "Xbias ibias_cp bias_vi bias_ring vmid 0 vdd 0 naiad_bias",
             "Vpark_vi   bias_vi   0 0.3",
             "Vpark_ring bias_ring 0 0.3",
             f"Vup   up   0 {vdd}", "Vupb  upb  0 0",
             f"Vdn   dn   0 {vdd}", "Vdnb  dnb  0 0",
             f"Vgear0 gear0 0 {vdd}", "Vgear1 gear1 0 0", "Vgear2 gear2 0 0",
             "Xcp up upb dn dnb gear0 gear1 gear2 out ibias_cp vdd 0 naiad_cp",
             f"Vout out 0 dc {vctrl:.6f} ac 1",
             "Hsense sense 0 Vout 1"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibias_cp", "bias_vi", "bias_ring",
                                                      "vmid", "out")]
    lines += nodeset_lines({name: value for name, value in start[0].items()
                            if name.startswith("xbias.")})
    lines += [".option rshunt=1e10", ".control", "set filetype=ascii",
              "noise v(sense) vout dec 5 1e3 1e9", "setplot noise1", "write pump.raw",
              "alter vdn dc=0", f"alter vdnb dc={vdd}", "op",
              'echo "pump_up = $&i(vout)"',
              f"alter vdn dc={vdd}", "alter vdnb dc=0", "alter vup dc=0", f"alter vupb dc={vdd}",
              "op", 'echo "pump_down = $&i(vout)"',
              "echo naiad_run_complete", ".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), folder, name="pump")
    spectra = read_spectra(Path(folder) / "pump.raw")
    icp = 0.5 * (abs(figures["pump_up"]) + abs(figures["pump_down"]))
    return spectra["frequency"], spectra["onoise_spectrum"] ** 2, icp


def split_flicker(freq, psd):
    """White floor and the flicker excess of a density."""
    white = float(np.min(psd[(freq >= 10e6) & (freq <= 100e6)]))
    return white, np.maximum(psd - white, 0.0)


# ----------------------------------------------------------------------------
# Scaled ring
# ----------------------------------------------------------------------------
# Devices that carry the ring's current, by cell. The bias diodes, band-code
# inverters, output tap and power-down logic keep their size.
SCALED = {
    "naiad_ring_stage": None,
    "naiad_ring": ("ndiop", "nmirp", "ndion", "nfloor"),
    "naiad_vi": ("ntunn", "ntunp", "noffs", "nfloor"),
}


def scaled_cell(block, factor, devices):
    lines = []
    for line in block:
        words = line.split()
        name = words[0].lower() if words else ""
        if name.startswith("n") and (devices is None or name in devices):
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            line = re.sub(r"nfin=\d+", f"nfin={fins * factor}", line)
            line = line.replace(f"sqrt({fins})", f"sqrt({fins * factor})")
            line = line.replace(f"{{{fins}*", f"{{{fins * factor}*")
        lines.append(line)
    return lines


def quiet_gates(block):
    """Floor and offset gates fed through a 1 Mohm, 2 pF filter (80 kHz)."""
    lines, added = [], []
    for line in block:
        words = line.split()
        name = words[0].lower() if words else ""
        if name == "nfloor":
            line = line.replace(f" {words[2]} ", " floor_quiet ", 1)
            added += [f"Rfloor_quiet {words[2]} floor_quiet {{1meg*rscale}}",
                      "Cfloor_quiet floor_quiet vss {2p*cscale}",
                      "Cw_floor_quiet floor_quiet vss {cwire}"]
        elif name == "noffs":
            line = line.replace(f" {words[2]} ", " offset_quiet ", 1)
            added += [f"Roffset_quiet {words[2]} offset_quiet {{1meg*rscale}}",
                      "Coffset_quiet offset_quiet vss {2p*cscale}",
                      "Cw_offset_quiet offset_quiet vss {cwire}"]
        if name == ".ends":
            lines += added
        lines.append(line)
    return lines


def scaled_cells(netlist, path, factor, quiet=False):
    """A copy of the netlist whose ring and V-to-I carry factor times the current.

    quiet also filters the gates of the floor and offset devices. The copies
    are placed ahead of the netlist, and ngspice keeps the first definition
    of a subcircuit, so they replace the cells of spice/.
    """
    text = Path(netlist).read_text()
    sources = text + (ROOT / "spice" / "naiad_ring.sp").read_text()
    lines = [f"* ring and V-to-I scaled by {factor}{', gates filtered' if quiet else ''}"
             " by benches/noise.py"]
    for cell, devices in SCALED.items():
        block = scaled_cell(common.subcircuit(sources, cell), factor, devices)
        lines += quiet_gates(block) if quiet and cell != "naiad_ring_stage" else block
    Path(path).write_text("\n".join(lines) + "\n" + text)
    return path


def range_ends(header, netlist, folder, vdd):
    """Lowest band at the low end of the span and highest at the high end."""
    start = common.oscillator_start(header, netlist, Path(folder) / "settle")
    points = [(min(common.BANDS), common.SPAN_LOW), (max(common.BANDS), common.SPAN_HIGH)]
    freqs = ring_points(header, netlist, Path(folder) / "ends", start, points)
    return freqs[points[0]], freqs[points[1]]


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def log_interp(freq, values, at):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(values, floor))))


def supply_current(waves, times, vdd):
    """Mean supply current over the whole cycles before the first kick."""
    rises = oscillator.rising_crossings(waves["time"], waves["ring1"], vdd / 2)
    rises = rises[rises < times[0]]
    if rises.size < 4:
        raise ValueError("fewer than three cycles before the first kick")
    grid = np.linspace(rises[1], rises[-1], 4000)
    return -float(np.mean(np.interp(grid, waves["time"], waves["supply"])))


def transition_drains(waves, vdd):
    """Starving devices' drains while the first stage drives its edges."""
    time, ring = waves["time"], waves["ring1"]
    rises = oscillator.rising_crossings(time, ring, vdd / 2)
    falls = oscillator.rising_crossings(time, -ring, -vdd / 2)
    return (float(np.median(np.interp(rises, time, waves["top"]))),
            float(np.median(np.interp(falls, time, waves["bot"]))))


def measure(header, netlist, folder, vdd, table=None, start=None, lock=None):
    """Every simulated input of the estimate, at the lock point.

    start, the settled start, and lock, (band, vctrl, frequency, Kvco in
    Hz/V) at the target, are taken where a caller has measured them.
    """
    folder = Path(folder)
    if start is None:
        start = common.oscillator_start(header, netlist, folder / "settle")
    if lock is None:
        lock = lock_point(header, netlist, folder / "lock", start, vdd, table)
    band, vctrl, freq, kvco = lock

    # ISF, its kicks shared between runs; the first run's record gives the
    # free-running cycle that the bias points, slew and supply are read from
    runs = isf_runs(header, netlist, folder / "isf", start, vdd, band, vctrl, freq)
    parts = [isf_figures(*run, vdd) for run in runs]
    phases = np.concatenate([part[0] for part in parts])
    sensitivity = np.concatenate([part[1] for part in parts])
    period = parts[0][2]
    asymmetry = max(part[3] for part in parts)
    waves, times, charges = runs[0]

    # ring stage at the cycle's bias points
    points_phase, caps, stage_sources, stage_rejected, moved = stage_noise_checked(
        header, netlist, folder / "stage", vdd, band, waves, times, period)

    # common-mode sources of the ring's current
    drains = transition_drains(waves, vdd)
    mirror_freq, mirror_groups, model_gain, replica, mirror_rejected = mirror_noise(
        header, netlist, folder / "mirrors", start, vdd, vctrl, drains)

    # pump, detector and divider
    pump_freq, pump_psd, icp = pump_noise(header, netlist, folder / "pump", start, vdd, vctrl)
    # Every node of the path is read at the ring node's slower edge, which
    # is slower than any gate edge of the divider or detector.
    slew = slower_slew(waves["time"], waves["ring1"], vdd / 2)
    supply = supply_current(waves, times, vdd)

    return {
        "vdd": vdd, "spread": corner(header), "band": band, "vctrl": vctrl, "kvco": kvco,
        "phases": phases, "sensitivity": sensitivity, "period": period,
        "asymmetry": asymmetry, "points_phase": points_phase, "caps": caps,
        "stage_sources": stage_sources, "mirror_freq": mirror_freq,
        "mirror_groups": mirror_groups, "model_gain": model_gain, "replica": replica,
        "pump_freq": pump_freq, "pump_psd": pump_psd, "icp": icp, "slew": slew,
        "supply": supply, "rejected": stage_rejected + mirror_rejected,
        "kick": float(abs(charges[0])), "moved": moved,
    }


def estimate(measured, reset_delay=RESET_DELAY, icp=None):
    """Output phase noise of every source, its jitter and the figures."""
    spread, vdd, kvco = measured["spread"], measured["vdd"], measured["kvco"]
    icp = measured["icp"] if icp is None else icp
    carrier = 1 / measured["period"]
    grid = CURVE_HZ

    # ring stage through its ISF
    phases, sensitivity = measured["phases"], measured["sensitivity"]
    points_phase = measured["points_phase"]
    at_points = noise.periodic_interp(phases, sensitivity, points_phase)
    sources = measured["stage_sources"]
    white = np.column_stack([value[:, 0] for value in sources.values()])
    flicker = np.column_stack([value[:, 1] for value in sources.values()])
    q_max = float(np.mean(measured["caps"])) * vdd
    gamma_rms, gamma_dc = noise.isf_stats(phases, sensitivity * q_max)
    ring_stages = noise.ring_phase_noise(grid, points_phase, at_points, white, flicker, STAGES)

    # mirrors, V-to-I and bias as frequency noise
    mirror_freq, groups = measured["mirror_freq"], measured["mirror_groups"]
    ring_mirrors = noise.frequency_to_phase(
        grid, kvco ** 2 * log_interp(mirror_freq, groups["ring"], grid))
    vi_free = noise.frequency_to_phase(
        grid, kvco ** 2 * log_interp(mirror_freq, groups["vi_bias"], grid))
    ring_free = ring_stages + ring_mirrors

    # pump, gated by its on-time
    pump_white, pump_flicker = split_flicker(measured["pump_freq"], measured["pump_psd"])
    duty = reset_delay / REF_PERIOD
    pump_psd = noise.gated_psd(pump_white,
                               log_interp(measured["pump_freq"], pump_flicker, grid), duty)

    # detector and divider edges
    edge_sigma = noise.node_jitter(spread["temp"], [NODE_CAP] * PATH_NODES,
                                   [measured["slew"]] * PATH_NODES)

    # loop
    filt = phase_model.Filter.at(spread["rscale"], spread["cscale"])
    ugb, margin = phase_model.crossover(icp, filt, kvco, RATIO)
    args = (grid, icp, filt, kvco, RATIO)
    output = {
        "ring": ring_free * np.abs(noise.oscillator_transfer(*args)) ** 2,
        "vi_bias": vi_free * np.abs(noise.oscillator_transfer(*args)) ** 2,
        "pump": pump_psd * np.abs(noise.pump_transfer(*args)) ** 2,
        "filter": noise.resistor_psd(filt.r, spread["temp"])
                  * np.abs(noise.resistor_transfer(*args)) ** 2,
        "divider_detector": noise.edge_jitter_psd(edge_sigma, 1 / REF_PERIOD)
                            * np.abs(noise.reference_transfer(*args)) ** 2,
    }
    parts = {name: noise.rms_jitter(grid, psd, carrier, BAND_LOW, BAND_HIGH)
             for name, psd in output.items()}
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))

    def spot(psd):
        return float(noise.dbc(log_interp(grid, psd, [1e6]))[0])

    figures = {
        "jitter_ps": total * 1e12,
        "band": measured["band"],
        "vctrl_v": measured["vctrl"],
        "carrier_ghz": carrier / 1e9,
        "kvco_mhz_v": kvco / 1e6,
        "kvco_ratio": kvco / carrier,
        "icp_ua": icp * 1e6,
        "bandwidth_mhz": ugb / 1e6,
        "margin_deg": margin,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "q_max_fc": q_max * 1e15,
        "kick_ac": measured["kick"] * 1e18,
        "kick_asymmetry": measured["asymmetry"],
        "ring_l1m_dbc": spot(ring_free),
        "ring_stage_l1m_dbc": spot(ring_stages),
        "ring_mirror_l1m_dbc": spot(ring_mirrors),
        "vi_l1m_dbc": spot(vi_free),
        "fm_gain_ratio": measured["model_gain"] / (kvco / carrier),
        "replica_p_ua": measured["replica"][0] * 1e6,
        "replica_n_ua": measured["replica"][1] * 1e6,
        "pump_white_pa": np.sqrt(pump_white) * 1e12,
        "pump_duty_pct": 100 * duty,
        "edge_sigma_fs": edge_sigma * 1e15,
        "edge_slew_mv_ps": measured["slew"] * 1e-9,
        "supply_ua": measured["supply"] * 1e6,
        "rejected_generators": measured["rejected"],
        "moved_points": measured["moved"],
    }
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = parts[name] * 1e12
        figures[f"share_{name}_pct"] = 100 * (parts[name] / total) ** 2
    curves = {"freq": grid, "ring_free": ring_free, "vi_free": vi_free}
    curves.update({name: output[name] for name in SOURCES})
    curves["total"] = sum(output.values())
    return {"figures": figures, "curves": curves}


def jitter(header, netlist, folder, vdd, table=None, reset_delay=RESET_DELAY, start=None,
           lock=None):
    """Integrated jitter at the target in the narrow gear, by source.

    table, a phase-domain Oscillator measured at this corner, only chooses
    the band and the first guess of the control voltage; start and lock
    are passed on to measure. Returns figures (jitter_ps, jitter_<source>_ps,
    share_<source>_pct and the inputs) and the output phase noise of every
    source on CURVE_HZ, with cpu_s.
    """
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = estimate(measure(header, netlist, folder, vdd, table, start, lock), reset_delay)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["figures"]["cpu_s"] = ((spent.ru_utime + spent.ru_stime)
                                  - (used.ru_utime + used.ru_stime))
    return result


def write_curves(curves, path):
    names = [name for name in curves if name != "freq"]
    table = np.column_stack([curves["freq"]] + [noise.dbc(curves[name] + 1e-300)
                                                for name in names])
    np.savetxt(path, table, delimiter=",", fmt="%.6g",
               header="written by benches/noise.py, L in dBc/Hz\nfreq_hz," + ",".join(names))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-scale", type=int, default=1, metavar="K",
                        help="scale the ring's and V-to-I's devices by K in a copy")
    parser.add_argument("--quiet-floors", action="store_true",
                        help="in the copy, filter the floor and offset gates")
    args = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = common.corner_vdd(header)
    if args.ring_scale != 1 or args.quiet_floors:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = scaled_cells(netlist, folder / "scaled_cells.sp", args.ring_scale,
                               args.quiet_floors)
        low, high = range_ends(header, netlist, folder / "range", vdd)
        print(f"range_low_ghz = {low / 1e9:.5g}")
        print(f"range_high_ghz = {high / 1e9:.5g}")
    result = jitter(header, netlist, folder, vdd)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.5g}")
    write_curves(result["curves"], folder / "phase_noise.csv")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
