#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_mc.py : pump up/down mismatch over fixed seeds
# ----------------------------------------------------------------------------
"""The pump bench's deck with threshold mismatch on every device, one run a seed.

Each run is benches/pump.sp fed by naiad_bias, with mm set to 1 and its
control section cut to the up and down sweeps of every code, so the mismatch
and its definition are those of the pump bench.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from model import ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SEEDS     = tuple(range(1, 21))
REPEAT    = SEEDS[0]        # run twice, both runs must agree exactly
CODES     = tuple(range(1, 8))
VCTRL     = np.round(np.arange(0.15, 0.55 + 1e-9, 0.025), 4)
PUMP_DECK = ROOT / "benches" / "pump.sp"
CURVE     = "mismatch_code{code}"
AGREEMENT = 1e-4            # relative, curves against the printed worst (6 digits)
# Each DC sweep of the deck starts again from zero volts, where the direct
# Newton attempt never converges, so it is skipped and gmin stepping starts
# at once. Source stepping would take half the iterations, but at ff it failed
# on six of the first seventeen seeds.
SOLVER    = ".option noopiter"
IDLE      = re.compile(r"^  \* Dummy tracking is read.*?(?=^end$)", re.M | re.S)
TAIL      = re.compile(r"^\* -+\n\* Currents of the narrow.*?(?=^\.endc$)", re.M | re.S)
PRINTED   = 'echo "mismatch_pct = $&const.mismatch"'


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def seed_deck(pump_text, header, netlist, seed):
    """The pump deck at one seed with mismatch switched on.

    ngspice keeps the first seed option it reads, so the run's seed goes
    ahead of the header, which carries signoff's own.
    """
    lines = pump_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise ngspice.SimulationError(f"{PUMP_DECK}: no title line")
    body = "\n".join(lines[1:])
    if body.count(".endc") != 1:
        raise ngspice.SimulationError(f"{PUMP_DECK}: expected one control section")
    body = mismatch_sweeps(body)
    body = body.replace(".endc", f"echo {ngspice.DONE}\n.endc")
    head = [
        f"{lines[0].strip()}, mismatch seed {seed}",
        f".option seed={seed}",
        f".include {header}",
        f".include {netlist}",
        ".param mm=1",
        SOLVER,
    ]
    return "\n".join(head) + "\n" + body + "\n"


def mismatch_sweeps(body):
    """The deck's control section cut to the up and down sweeps of each code.

    The idle sweep (dummy tracking) and the operating points after the code
    loop give no part of the mismatch, so they are left out, and only the
    mismatch is printed.
    """
    for pattern, part in ((IDLE, "idle-state sweep"), (TAIL, "figures after the code loop")):
        if len(pattern.findall(body)) != 1:
            raise ngspice.SimulationError(f"{PUMP_DECK}: no single {part} to leave out")
    body = IDLE.sub("", body)
    if PRINTED not in TAIL.search(body).group(0):
        raise ngspice.SimulationError(f"{PUMP_DECK}: the mismatch is not printed after the loop")
    return TAIL.sub(PRINTED + "\n", body)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_curve(path):
    """Mismatch in % against vctrl from one code's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"missing mismatch curve {path}")
    if not path.read_text(errors="replace").strip():
        raise ngspice.SimulationError(f"{path}: empty curve")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: garbled curve") from error
    if data.shape != (VCTRL.size, 2):
        raise ngspice.SimulationError(f"{path}: shape {data.shape}, expected ({VCTRL.size}, 2)")
    if not np.allclose(data[:, 0], VCTRL, atol=1e-6):
        raise ngspice.SimulationError(f"{path}: control voltages are not the pump bench's sweep")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise ngspice.SimulationError(f"{path}: mismatch not finite and positive")
    return data[:, 0], data[:, 1]


def seed_worst(folder, printed):
    """Worst (mismatch %, code, vctrl) of one run, checked against its log.

    printed is the mismatch_pct that the deck printed, the worst over the
    same curves.
    """
    worst = None
    for code in CODES:
        vctrl, mismatch = read_curve(Path(folder) / CURVE.format(code=code))
        index = int(np.argmax(mismatch))
        if worst is None or mismatch[index] > worst[0]:
            worst = (float(mismatch[index]), code, float(vctrl[index]))
    if printed is None or not np.isfinite(printed):
        raise ngspice.SimulationError(f"{folder}: no mismatch_pct in the log")
    if abs(worst[0] - printed) > AGREEMENT * max(abs(printed), 1e-3):
        raise ngspice.SimulationError(
            f"{folder}: curves give {worst[0]:.6g} % but the deck printed {printed:.6g} %")
    return worst


def overall_worst(results):
    """Seed and (mismatch %, code, vctrl) of the worst run; ties keep the first seed."""
    if not results:
        raise ngspice.SimulationError("no seed finished")
    seed = max(results, key=lambda key: (results[key][0], -key))
    return seed, results[seed]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_seed(pump_text, header, netlist, folder, seed):
    deck = seed_deck(pump_text, header, netlist, seed)
    figures = ngspice.run(deck, folder, name="run", timeout=1200)
    return seed_worst(folder, figures.get("mismatch_pct"))


def run_all(header, netlist, folder):
    """Every seed and the repeat, side by side; any failed run fails the bench."""
    pump_text = PUMP_DECK.read_text()
    jobs = {seed: Path(folder) / f"seed{seed:02d}" for seed in SEEDS}
    jobs["repeat"] = Path(folder) / f"seed{REPEAT:02d}_repeat"
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=common.pool_size()) as pool:
        futures = {key: pool.submit(run_seed, pump_text, header, netlist, path,
                                    REPEAT if key == "repeat" else key)
                   for key, path in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (ngspice.SimulationError, OSError) as error:
                failures.append(f"seed {key}: {error}")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))
    repeat = results.pop("repeat")
    if repeat != results[REPEAT]:
        raise ngspice.SimulationError(
            f"seed {REPEAT} run twice gave {results[REPEAT]} and {repeat}")
    if len({value[0] for value in results.values()}) < 2:
        raise ngspice.SimulationError("every seed gave the same mismatch, so none was applied")
    return results


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.monotonic()
    results = run_all(header, netlist, folder)
    seed, (mismatch, code, vctrl) = overall_worst(results)
    for key in sorted(results):
        print(f"mismatch_seed{key:02d}_pct = {results[key][0]:.4f}")
    print(f"seeds = {len(results)}")
    print(f"mismatch_median_pct = {float(np.median([value[0] for value in results.values()])):.4f}")
    print(f"mismatch_pct = {mismatch:.4f}")
    print(f"worst_seed = {seed}")
    print(f"worst_code = {code}")
    print(f"worst_vctrl_v = {vctrl:.3f}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError) as error:
        print(f"pump_mc.py: {error}", file=sys.stderr)
        sys.exit(1)
