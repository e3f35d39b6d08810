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


BACKGROUND = 10         # nice increment of the benches beside the loop


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or printed no result."""


def background():
    """Lower this bench's scheduling priority, and that of its ngspice runs.

    The loop bench is the longest of a sign-off run and must finish within
    its minutes while every other bench shares the cores, so the others give
    way to it.
    """
    os.nice(BACKGROUND)


def transient_control(vectors, stop, step, uic=False):
    """Control section of a transient that writes vectors to waves.txt.

    The vectors share one time column, and the run prints its cost and the
    completion line that run() looks for.
    """
    return [
        ".control",
        f"save {' '.join(vectors)}",
        f"tran 1p {stop:.6e} 0 {step}{' uic' if uic else ''}",
        "set wr_singlescale",
        f"wrdata waves.txt {' '.join(vectors)}",
        "rusage all",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]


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


def raw_variables(lines, path):
    """Header, point count and (name, kind) of each variable of a raw file.

    lines are the file's lines up to its values; also returns the index of
    the line after the variable list.
    """
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise SimulationError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable header") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise SimulationError(f"{path}: garbled variable line {line!r}")
        names.append((words[1], words[2]))
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} variables listed of {count}")
    return header, points, names, start + count


def _signal_name(name):
    """A node or source name without ngspice's v( ) or i( ) around it."""
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path):
    """Node voltages and branch currents of an ASCII raw file, as arrays.

    Returns two dicts by name, voltages by node and currents by source, and
    the time axis under the key "time" among the voltages. Device-internal
    nodes (names with '#') are left out.
    """
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    _, points, names, end = raw_variables(lines, path)
    count = len(names)
    if "Values:" not in lines[end:end + 1]:
        raise SimulationError(f"{path}: the variable list does not end as its header says")

    values = " ".join(lines[end + 1:]).split()
    if len(values) != points * (count + 1) or points < 1:
        raise SimulationError(f"{path}: {len(values)} numbers for {points} points "
                              f"of {count} variables")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled value") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path}: point numbers out of order")

    voltages, currents = {}, {}
    for index, (name, kind) in enumerate(names):
        column = table[:, index + 1]
        if "#" in name and kind == "voltage":
            continue
        name = _signal_name(name)
        if kind in ("voltage", "time"):
            voltages[name] = column
        elif kind == "current":
            currents[name.removesuffix("#branch")] = column
    return voltages, currents


def read_raw_final(path):
    """Node voltages and branch currents at the last point of an ASCII raw file."""
    voltages, currents = read_raw(path)
    voltages.pop("time")
    return ({name: float(value[-1]) for name, value in voltages.items()},
            {name: float(value[-1]) for name, value in currents.items()})


def read_raw_state(path, after):
    """Node voltages at the first time point at or after `after` of a binary raw.

    Returns that time and the voltages by node name; device-internal nodes
    (names with '#') are left out.
    """
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing raw file {path}")
    with open(path, "rb") as raw:
        head = raw.read(1 << 20)
    mark = head.find(b"Binary:\n")
    if mark < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    lines = head[:mark].decode(errors="replace").splitlines()
    header, points, names, _ = raw_variables(lines, path)
    count = len(names)
    if header.get("Flags") != "real":
        raise SimulationError(f"{path}: not a file of real values")
    offset = mark + len(b"Binary:\n")
    if path.stat().st_size != offset + 8 * count * points:
        raise SimulationError(f"{path}: {path.stat().st_size} bytes for {points} "
                                      f"points of {count} variables")
    table = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    later = np.flatnonzero(table[:, 0] >= after)
    if later.size == 0:
        raise SimulationError(f"{path}: the run ends at {table[-1, 0]:.4e} s, "
                                      f"before {after:.4e} s")
    row = np.array(table[later[0]])
    nodes = {}
    for (name, kind), value in zip(names, row):
        if kind != "voltage" or "#" in name:
            continue
        nodes[_signal_name(name)] = float(value)
    return float(row[0]), nodes
