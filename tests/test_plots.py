# ----------------------------------------------------------------------------
# test_plots.py : lock transient figure is written
# ----------------------------------------------------------------------------

import numpy as np

from model.plots import lock_transient


def test_lock_transient_png(tmp_path):
    time = np.linspace(0, 700e-9, 2001)
    vctrl = 0.35 + 0.05 * np.exp(-time / 100e-9)
    cycles = 4e-9 * np.arange(175)
    errors = 250e-12 * np.exp(-cycles / 60e-9)
    path = lock_transient(time, vctrl, cycles, errors, tmp_path / "lock.png", "loop, tt")

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 500_000
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (640, 420)


def test_lock_transient_with_transistor_runs(tmp_path):
    time = np.linspace(0, 700e-9, 2001)
    cycles = 4e-9 * np.arange(175)
    errors = 250e-12 * np.exp(-cycles / 60e-9)
    runs = (np.arange(10), 20e-12 * 0.9 ** np.arange(10), -20e-12 * 0.9 ** np.arange(10))
    path = lock_transient(time, 0.35 + 0 * time, cycles, errors, tmp_path / "lock.png",
                          "loop, tt", runs)
    data = path.read_bytes()
    height = int.from_bytes(data[20:24], "big")
    assert height == 560
