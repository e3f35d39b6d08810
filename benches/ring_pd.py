#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_pd.py : ring output edges after power-down
# ----------------------------------------------------------------------------
"""clk_out edges after pd rises on the running ring.

The deck is the oscillator's, from its settled start, with pd driven through
the project's inverter to the bias, V-to-I and ring together.
"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, ngspice  # noqa: E402

sys.path.append(str(ROOT / "benches"))

import common  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BAND         = 7
VCTRL        = 0.55
PD_AT        = 2e-9         # pd source edge, three to five periods in
COUNT_AFTER  = 1e-9         # edges counted from this long after pd
STOP         = 22e-9        # the V-to-I's gate filters drain over this time
RUNNING      = 4            # fewest clk_out edges before pd
# The oscillator's 2 ps step limit is kept. At 5 ps the ff run stopped at
# 0.15 ns with a time step too small, naming pd.
STEP         = common.STEP
TIMEOUT      = 900
VECTORS      = ["v(pd)", "v(clk_out)"]
COLUMNS      = ["pd", "clk_out"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pd_deck(header, netlist, vdd, start):
    lines = common.deck_head(header, netlist, vdd, start, pd="pd")
    control = lines.index(".control")
    stimulus = [
        "",
        "* power-down",
        "Vdrive vdrive 0 {vdd}",
        common.driven("pd", [(0, 0), (PD_AT, 1)]).rstrip(),
        "Cw_pd pd 0 {cwire}",
        "",
    ]
    head = [f"Vctrl vctrl 0 {VCTRL:.4f}" if line.startswith("Vctrl") else line
            for line in lines[:control] if not line.startswith("Vband")]
    head += [f"Vband{bit} band{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(4)]
    head += stimulus
    return "\n".join(head + ngspice.transient_control(VECTORS, STOP, STEP)) + "\n"


def figures(waves, vdd):
    """clk_out edges while the ring runs, and from COUNT_AFTER after pd."""
    rises = measure.edge_times(waves["time"], waves["pd"], vdd / 2, "rise")
    if rises.size != 1:
        raise ngspice.SimulationError(f"pd rose {rises.size} times, expected once")
    pd_at = float(rises[0])
    running = measure.edge_count(waves["time"], waves["clk_out"], vdd / 2,
                                 common.SETTLE, pd_at)
    if running < RUNNING:
        raise ngspice.SimulationError(
            f"the ring gave {running} clk_out edges before pd, at least {RUNNING} expected")
    after = measure.edge_count(waves["time"], waves["clk_out"], vdd / 2,
                               pd_at + COUNT_AFTER, STOP)
    return running, after


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    ngspice.background()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = common.corner_vdd(header)
    began = time.monotonic()

    start = common.oscillator_start(header, netlist, folder / "settle")
    common.run_timed(pd_deck(header, netlist, vdd, start[0]), folder / "pd", TIMEOUT)
    waves = common.read_waves(folder / "pd", COLUMNS, STOP)
    running, after = figures(waves, vdd)

    print(f"run_edges = {running}")
    print(f"pd_edges = {after}")
    print(f"cpu_s = {common.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"ring_pd.py: {error}", file=sys.stderr)
        sys.exit(1)
