# ----------------------------------------------------------------------------
# plots.py : lock transient figure for the closed loop
# ----------------------------------------------------------------------------

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from model.measure import LOCK_WINDOW

NS = 1e-9
PS = 1e-12


def lock_transient(time, vctrl, cycle_times, errors, path, title, transistor=None):
    """Write vctrl and the phase error against time to a PNG at path.

    transistor, when given, is (cycles, early errors, late errors) of the
    transistor runs started in lock, drawn in a third panel.
    """
    rows = 2 if transistor is None else 3
    figure = Figure(figsize=(6.4, 4.2 if rows == 2 else 5.6), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(rows, 1)
    upper, lower = panels[0], panels[1]
    lower.sharex(upper)

    upper.plot(np.asarray(time) / NS, vctrl, linewidth=1)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=10)

    lower.axhspan(-LOCK_WINDOW / PS, LOCK_WINDOW / PS, color="tab:green", alpha=0.2)
    lower.plot(np.asarray(cycle_times) / NS, np.asarray(errors) / PS, ".", markersize=3)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")

    if transistor is not None:
        cycles, early, late = (np.asarray(values) for values in transistor)
        panels[2].plot(cycles, early / PS, "o-", markersize=3, label="reference 20 ps early")
        panels[2].plot(cycles, late / PS, "s-", markersize=3, label="reference 20 ps late")
        panels[2].set_xlabel("reference cycle of the whole transistor PLL")
        panels[2].set_ylabel("phase error (ps)")
        panels[2].legend(fontsize=8)

    for axes in panels:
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
    transistor = None
    if (folder / "transistor.csv").is_file():
        runs = np.loadtxt(folder / "transistor.csv", delimiter=",", ndmin=2)
        transistor = (runs[:, 0], runs[:, 1], runs[:, 2])
    title = (f"settling run, N = 15, {folder.name} corner "
             "(schematic and stand-in oscillator, loop bench)")
    lock_transient(vctrl[:, 0], vctrl[:, 1], phase[:, 0], phase[:, 1], argv[2], title,
                   transistor)


if __name__ == "__main__":
    import sys
    main(sys.argv)
