# ----------------------------------------------------------------------------
# ngspice.py : run one ngspice deck in its own folder
# ----------------------------------------------------------------------------
"""Run a deck in batch mode, one thread, and read back its printed figures.

A run that ngspice aborts can still exit with code 0, so the log is searched
for errors and for the final time line that every deck written here prints.
"""

import os
import re
import subprocess
from pathlib import Path

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(
    r"(^|\s)(error|fatal|aborted|singular matrix|timestep too small|"
    r"simulation interrupted|no such vector|unknown subckt)",
    re.IGNORECASE,
)
DONE = "naiad_run_complete"


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or printed no result."""


def write_spiceinit(folder):
    """Load the kit's BSIM-CMG model and keep ngspice on one thread."""
    osdi = os.path.expandvars(OSDI)
    if not Path(osdi).is_file():
        raise SimulationError(f"missing compiled device model {osdi}")
    text = f"osdi {osdi}\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="run", timeout=3600):
    """Write deck to folder/name.sp, run it, return its printed figures.

    The deck's control section must end with `echo naiad_run_complete`.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name], cwd=folder, stdout=out,
                stderr=subprocess.STDOUT, timeout=timeout, check=False)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{path}: time-out after {timeout} s") from error
    text = log.read_text(errors="replace")
    return check_log(text, str(path), result.returncode)


def check_log(text, where="deck", returncode=0):
    """Return the figures printed in a log, or raise on any sign of failure."""
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{where}: {line.strip()[:300]}")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exit code {returncode}")
    if DONE not in text:
        raise SimulationError(f"{where}: the run did not reach its end")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into a dict of lists.

    wrdata writes a time column before each vector, so each row holds
    time, value pairs.
    """
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, got {data.shape}")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves
