# ----------------------------------------------------------------------------
# plots.py : lock transient figure for the closed loop
# ----------------------------------------------------------------------------

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from model.measure import LOCK_WINDOW

NS = 1e-9
PS = 1e-12


def lock_transient(time, vctrl, cycle_times, errors, path, title):
    """Write vctrl and the phase error against time to a PNG at path."""
    figure = Figure(figsize=(6.4, 4.2), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    upper, lower = figure.subplots(2, 1, sharex=True)

    upper.plot(np.asarray(time) / NS, vctrl, linewidth=1)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=10)

    lower.axhspan(-LOCK_WINDOW / PS, LOCK_WINDOW / PS, color="tab:green", alpha=0.2)
    lower.plot(np.asarray(cycle_times) / NS, np.asarray(errors) / PS, ".", markersize=3)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")

    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.savefig(path)
    return path


def main(argv):
    """Plot a closed-loop run folder: plots RUN_FOLDER OUTPUT.png."""
    import sys
    from pathlib import Path

    if len(argv) != 3:
        sys.exit("usage: python3 -m model.plots RUN_FOLDER OUTPUT.png")
    folder = Path(argv[1])
    for name in ("vctrl.csv", "phase.csv"):
        if not (folder / name).is_file():
            sys.exit(f"missing {folder / name}: run the closed loop first")
    vctrl = np.loadtxt(folder / "vctrl.csv", delimiter=",", ndmin=2)
    phase = np.loadtxt(folder / "phase.csv", delimiter=",", ndmin=2)
    title = f"closed loop, N = 15, {folder.name} corner (schematic, loop bench)"
    lock_transient(vctrl[:, 0], vctrl[:, 1], phase[:, 0], phase[:, 1], argv[2], title)


if __name__ == "__main__":
    import sys
    main(sys.argv)
