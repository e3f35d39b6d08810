# ----------------------------------------------------------------------------
# offset.py : static phase error of the loop by source
# ----------------------------------------------------------------------------
"""Terms of the static phase error from edge times and filter drift.

A term is in seconds of t_div - t_ref at the detector's inputs, as the loop
bench's phase error, so a positive term makes the divided clock settle late.
"""

import numpy as np

from model.measure import _increasing, _scalar, crossing_phases

# Edges that the terms need: (rises, falls) of each node, restricted to the
# cycles that are read
NODES = ("ref", "div", "ref_inv", "fb_inv", "up", "upb", "dn", "dnb", "up_gate", "upb_gate",
         "dn_gate", "dnb_gate", "reset_n")

# The pump's inputs, each with its switch gate and whether it is asserted
# high: up and dnb drive the dummy switches, upb and dn the output switches.
SWITCHES = {"up": ("up_gate", True), "upb": ("upb_gate", False),
            "dn": ("dn_gate", True), "dnb": ("dnb_gate", False)}


# ----------------------------------------------------------------------------
# Charge and edges
# ----------------------------------------------------------------------------
def charge_offset(drift, capacitance, current):
    """Static phase error that cancels a net charge a cycle.

    drift is the filter's move a cycle (V), capacitance the filter's (F) and
    current the narrow gear's (A). A net up charge is cancelled by a divided
    clock that settles early, so the result is -drift C / I.
    """
    drift = _scalar(drift, "drift")
    capacitance = _scalar(capacitance, "capacitance", positive=True)
    current = _scalar(current, "current", positive=True)
    return -drift * capacitance / current


def skew(first, second, period):
    """Median of second - first, each edge of second paired with the nearest of first.

    Every pair must lie within a quarter period, so a lost edge fails.
    """
    first = _increasing(first, "first")
    second = _increasing(second, "second")
    period = _scalar(period, "period", positive=True)
    index = np.clip(np.searchsorted(first, second), 1, max(first.size - 1, 1))
    before = first[index - 1]
    after = first[np.minimum(index, first.size - 1)]
    nearest = np.where(np.abs(second - before) <= np.abs(second - after), before, after)
    gaps = second - nearest
    if np.any(np.abs(gaps) > period / 4):
        raise ValueError("an edge has no partner within a quarter period")
    return float(np.median(gaps))


def pulse_width(rises, falls, active_high):
    """Median width of a pulse train's active phases (high or low)."""
    _, widths, highs = crossing_phases(rises, falls)
    active = widths[highs == bool(active_high)]
    if active.size == 0:
        raise ValueError(f"no complete {'high' if active_high else 'low'} pulse")
    return float(np.median(active))


# ----------------------------------------------------------------------------
# Detector and drivers
# ----------------------------------------------------------------------------
def delays(edges, period):
    """Delays of the detector's and drivers' paths, from their edges.

    edges maps each name of NODES to (rises, falls). The up switch is the
    PMOS on upb_gate, so up is read on upb (low while up is asserted).
    """
    ref, div = edges["ref"], edges["div"]
    ref_inv, fb_inv = edges["ref_inv"], edges["fb_inv"]
    upb, dn = edges["upb"], edges["dn"]
    upb_gate, dn_gate = edges["upb_gate"], edges["dn_gate"]
    reset_n = edges["reset_n"]
    return {
        "phase": skew(ref[0], div[0], period),
        "ref_input": skew(ref[0], ref_inv[1], period),
        "div_input": skew(div[0], fb_inv[1], period),
        "up_set": skew(ref_inv[1], upb[1], period),
        "dn_set": skew(fb_inv[1], dn[0], period),
        "up_release": skew(reset_n[1], upb[0], period),
        "dn_release": skew(reset_n[1], dn[1], period),
        "up_on": skew(upb[1], upb_gate[1], period),
        "up_off": skew(upb[0], upb_gate[0], period),
        "dn_on": skew(dn[0], dn_gate[0], period),
        "dn_off": skew(dn[1], dn_gate[1], period),
        "up_width": pulse_width(*upb, active_high=False),
        "dn_width": pulse_width(*dn, active_high=True),
        "up_gate_width": pulse_width(*upb_gate, active_high=False),
        "dn_gate_width": pulse_width(*dn_gate, active_high=True),
    }


def path_terms(paths):
    """Terms of the input stages, the detector and the switch drivers.

    paths is the result of delays(). With the pump's own term, the gate
    width excess at which it delivers no net charge, the terms add up to
    the phase: phase = input + set + release + drivers + gate excess.
    """
    return {
        "input": paths["ref_input"] - paths["div_input"],
        "detector_set": paths["up_set"] - paths["dn_set"],
        "detector_release": paths["dn_release"] - paths["up_release"],
        "drivers": -((paths["up_off"] - paths["up_on"]) - (paths["dn_off"] - paths["dn_on"])),
        "gate_excess": paths["up_gate_width"] - paths["dn_gate_width"],
    }


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def asserted(pair, active_high):
    """(start, end) edges of the pulses of a (rises, falls) pair."""
    rises, falls = pair
    return (rises, falls) if active_high else (falls, rises)


def gate_timing(edges, period):
    """Start and end of every switch gate's pulse after the down switch's start.

    edges maps each switch gate of SWITCHES to its (rises, falls).
    """
    anchor = asserted(edges["dn_gate"], True)[0]
    timing = {}
    for gate, active_high in SWITCHES.values():
        start, end = asserted(edges[gate], active_high)
        timing[gate] = (skew(anchor, start, period), skew(anchor, end, period))
    return timing


def driver_delays(sources, edges, period):
    """Delay from each input's source edges to its gate's edges.

    sources maps each input of SWITCHES to the (start, end) times of its
    pulses at the source, edges each gate to its (rises, falls).
    """
    delays = {}
    for name, (gate, active_high) in SWITCHES.items():
        start, end = asserted(edges[gate], active_high)
        delays[name] = (skew(sources[name][0], start, period),
                        skew(sources[name][1], end, period))
    return delays


def source_timing(timing, delays, anchor):
    """Source (start, end) of each input that puts its gate at `timing` after anchor."""
    result = {}
    for name, (gate, _) in SWITCHES.items():
        result[name] = (anchor + timing[gate][0] - delays[name][0],
                        anchor + timing[gate][1] - delays[name][1])
    return result


def pump_offset(drift, capacitance, current, excess):
    """The up switch's gate width over the down switch's at which the pump is balanced.

    drift is the filter's move a cycle in a run whose up gate pulse is
    longer than the down gate pulse by excess.
    """
    return _scalar(excess, "excess") + charge_offset(drift, capacitance, current)


def pump_terms(runs, idle, width, up, down, capacitance):
    """Terms of the pump alone, from its runs with driven inputs.

    runs maps aligned (every input pulsed at once), skew (the output
    switches' gates at the lock's timing, each dummy with its partner) and
    lock (every gate at the lock's timing) to (drift a cycle, gate width
    excess). idle is the drift with no pulse, width the gate pulse (s), and
    up and down the narrow gear's DC currents at the lock point (A).
    """
    for name in ("aligned", "skew", "lock"):
        if name not in runs:
            raise ValueError(f"no {name} run of the pump")
    current = 0.5 * (_scalar(up, "up", positive=True) + _scalar(down, "down", positive=True))
    width = _scalar(width, "width", positive=True)
    balance = {name: pump_offset(drift, capacitance, current, excess)
               for name, (drift, excess) in runs.items()}
    mismatch = -(up - down) * width / current
    leakage = charge_offset(idle, capacitance, current)
    return {
        "current": current,
        "pump_aligned": balance["aligned"],
        "pump_mismatch": mismatch,
        "pump_leakage": leakage,
        "pump_switching": balance["aligned"] - mismatch - leakage,
        "pump_skew": balance["skew"] - balance["aligned"],
        "dummy_timing": balance["lock"] - balance["skew"],
    }


# ----------------------------------------------------------------------------
# Balance search
# ----------------------------------------------------------------------------
def secant(trials, span):
    """Offset of zero drift from the last two (offset, drift) pairs, and the slope.

    A later divided edge must charge the filter (positive slope), and the
    balance must lie within span of zero.
    """
    if len(trials) < 2:
        raise ValueError("the secant needs two trials")
    (first, drift_first), (second, drift_second) = trials[-2:]
    if second == first or drift_second == drift_first:
        raise ValueError("the drift does not move with the offset")
    slope = (drift_second - drift_first) / (second - first)
    if slope <= 0:
        raise ValueError("a later divided edge does not charge the filter")
    balance = first - drift_first / slope
    if abs(balance) > _scalar(span, "span", positive=True):
        raise ValueError(f"the balance {balance:g} s lies outside the span")
    return balance, slope


def retimed(timing, target, measured):
    """Source timing moved by each gate's error, for a second run closer to target.

    timing maps each input of SWITCHES to its source (start, end); target
    and measured map each gate to its (start, end) after the anchor.
    """
    result = {}
    for name, (gate, _) in SWITCHES.items():
        result[name] = tuple(source + wanted - got for source, wanted, got
                             in zip(timing[name], target[gate], measured[gate]))
    return result


def timing_error(target, measured):
    """Largest gap between the gates' wanted and measured edges."""
    return max(abs(wanted - got) for gate in target
               for wanted, got in zip(target[gate], measured[gate]))
