# ----------------------------------------------------------------------------
# settle.py : settled bias and pump operating point
# ----------------------------------------------------------------------------
"""Initial conditions for oscillator and loop runs.

naiad_bias needs 33 to 55 ns to wake up, and the whole PLL costs about a
minute for every 10 ns, so the bias, pump, filter and V-to-I are settled
alone in a copy of the run's deck with the ring cut down to its mirrors and
the clocked blocks left out. The node voltages at the end go into the run's
.ic lines.
"""

import re
from pathlib import Path

from model import ngspice

SETTLE_STOP = 600e-9
SETTLE_CHECK = 500e-9
SETTLE_TOL = 0.2e-3         # V, largest move over the last 100 ns
RING_CUT = {"ring1", "ring2", "ring3", "ring4", "ring5", "tap", "out"}
CLOCKED = ("xpfd", "xdiv", "xout")
SUPPLIES = ("vdd", "vdrive")
# The bypass timers' latch nodes, held at their settled rail with the bias:
# left free, they stopped the oscillator's operating point at ff.
TIMER_NODES = ("xvi.wake", "xring.wake")


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------
def statements(text):
    """Join continuation lines, so each statement is one string."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """The .subckt ... .ends block of one cell, as statements."""
    block, inside = [], False
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return block
    raise ngspice.SimulationError(f"no subcircuit {name}")


def ring_mirrors(ring_text):
    """naiad_ring cut down to its mirrors and band inverters, as naiad_ring_bias.

    Its ports and the names of the nodes it keeps are those of naiad_ring,
    so the settled values apply to the whole ring.
    """
    kept = []
    for line in subcircuit(ring_text, "naiad_ring"):
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            kept.append(line.replace(words[1], "naiad_ring_bias", 1))
        elif head.startswith("x"):
            continue
        elif head.startswith(("n", "c")) and RING_CUT & {word.lower() for word in words[1:5]}:
            continue
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def quiet_pll(pll_text):
    """naiad_pll without its clocked blocks, the ring cut to its mirrors.

    The detector's outputs are held idle, so the pump sits at its operating
    point with both switches off.
    """
    kept = []
    for line in subcircuit(pll_text, "naiad_pll"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head in CLOCKED:
            continue
        if head == "xring":
            line = re.sub(r"\bnaiad_ring\b", "naiad_ring_bias", line)
        if head == ".ends":
            kept += ["Vidle_up   up   vss 0",
                     "Vidle_upb  upb  vss {vdd}",
                     "Vidle_dn   dn   vss 0",
                     "Vidle_dnb  dnb  vss {vdd}"]
        kept.append(line)
    return "\n".join(kept) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def operating_point(header, cells_file, top, folder, prefixes, floating=()):
    """Settle the deck `top` (lines) and return its final node voltages.

    Only nodes whose names start with one of `prefixes` are returned, with
    the final branch currents of every source, leaving out the nodes named
    in `floating` (driven only by blocks the deck leaves out). The run fails
    unless every returned node moved by under SETTLE_TOL over its last 100 ns.
    """
    folder = Path(folder)
    lines = ["naiad-step operating point", f".include {header}", f".include {cells_file}"]
    lines += [ramped(line) for line in top]
    lines += [
        "* The zero start stopped with a time step too small at the rail on",
        "* driver outputs under the default reltol, and at ff on the bias cell's",
        "* pd_b during its wake-up under the default chgtol.",
        ".option method=trap reltol=1e-4 chgtol=1e-18",
        ".control",
        f"tran 1n {SETTLE_STOP:.4e} {SETTLE_CHECK:.4e} 1n uic",
        "set filetype=ascii",
        "write settle.raw",
        "echo naiad_run_complete",
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(lines) + "\n", folder, name="settle")
    voltages, currents = ngspice.read_raw(folder / "settle.raw")
    waves = {name: wave for name, wave in voltages.items()
             if name.lower().startswith(tuple(prefixes)) and name.lower() not in floating}
    if not waves:
        raise ngspice.SimulationError(f"{folder}: no node under {prefixes}")
    nodes = {name: float(wave[-1]) for name, wave in waves.items()}
    currents = {name: float(wave[-1]) for name, wave in currents.items()}
    moved = max(float(abs(wave[-1] - wave[0])) for wave in waves.values())
    if moved > SETTLE_TOL:
        raise ngspice.SimulationError(
            f"{folder}: operating point still moving ({moved * 1e3:.3f} mV in 100 ns)")
    return nodes, currents


def ramped(line):
    """A supply source ramped up over 1 ns, as the run starts from zero volts.

    Drivers switched hard from the zero start stopped the run at its first
    time point.
    """
    words = line.split()
    if len(words) == 4 and words[0].lower() in SUPPLIES and words[2] == "0":
        return f"{words[0]} {words[1]} 0 PWL(0 0 1n {words[3]})"
    return line


def ic_lines(nodes, per_line=4):
    """.ic statements for a dict of node voltages."""
    items = [f"v({name})={value:.6f}" for name, value in sorted(nodes.items())]
    lines = []
    for start in range(0, len(items), per_line):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(items[start:start + per_line]))
    return lines


def ring_start_ic(ring, vdd):
    """.ic line that alternates the ring's five nodes, so it starts at once.

    ring is the ring instance's path, such as xring or xpll.xring.
    """
    return ".ic " + " ".join(f"v({ring}.ring{stage})={0 if stage % 2 else vdd}"
                             for stage in range(1, 6))
