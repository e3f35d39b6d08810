# ----------------------------------------------------------------------------
# bands.py : band choice, keep test and output gate of the logic
# ----------------------------------------------------------------------------
"""A count is the whole div_clk edges over COUNT_CYCLES reference cycles with
the band at vmid, taken at the table's ratio r. The search's limits are in
counts a unit of the target N and the keep limit in 1/256 of the target, as
the sequencer scales them, so every comparison is in count times ratio
against COUNT_CYCLES times N.
"""

import numpy as np

from model.loop import REF_PERIOD

COUNT_CYCLES  = 64          # reference cycles of a band count
COUNT_MAX     = 255         # the count saturates at 8 bits
SPAN_HALF     = 7           # SPAN_HALF reset value, band search
DRIFT_RESERVE = 3           # RESERVE reset value, charged below the target and far above it
KEEP_LIMIT    = 24          # KEEP reset value, in 1/256 of the target
GATE_RATIO    = 14          # a step up into this N or above lowers clk_en


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------
def _ratio(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a whole ratio of at least 1, not {value!r}")
    return int(value)


def table_counts(centre, table_ratio, period=REF_PERIOD):
    """{band: count} from {band: frequency at vmid in Hz}."""
    table_ratio = _ratio(table_ratio, "table ratio")
    if not centre:
        raise ValueError("no band in the table")
    counts = {}
    for band, freq in centre.items():
        freq = float(freq)
        if not np.isfinite(freq) or freq <= 0:
            raise ValueError(f"band {band} has no positive frequency at vmid")
        counts[int(band)] = min(int(np.floor(freq * COUNT_CYCLES * period / table_ratio)),
                                COUNT_MAX)
    return counts


def distance(count, table_ratio, target):
    return abs(count * table_ratio - COUNT_CYCLES * target)


# ----------------------------------------------------------------------------
# Sequencer rules
# ----------------------------------------------------------------------------
def choose_band(counts, table_ratio, target, span_half=SPAN_HALF, reserve=DRIFT_RESERVE):
    """Band that the band search takes for target, or None (cal_fail).

    Bands within span_half of the target are eligible. A band counted below
    the target is charged the drift reserve, and so is a band counted above
    it by more than the reserve, whose lock point lies so low that a cooling
    ring takes vctrl out of the window. The scan runs from band 0 up with a
    strict comparison, so the lower band wins a tie.
    """
    table_ratio, target = _ratio(table_ratio, "table ratio"), _ratio(target, "target")
    if not counts:
        raise ValueError("no band in the table")
    best, best_weight = None, None
    for band in sorted(counts):
        gap = distance(counts[band], table_ratio, target)
        if gap > span_half * target:
            continue
        below = counts[band] * table_ratio < COUNT_CYCLES * target
        far = gap > reserve * target
        weight = gap + (reserve * target if below or far else 0)
        if best is None or weight < best_weight:
            best, best_weight = band, weight
    return best


def keeps(count, table_ratio, target, limit=KEEP_LIMIT):
    """Whether a step to target keeps the band of this count.

    One count of the table's quantisation, table_ratio in these units, is
    charged against the band. The limit is in 1/256 of the target, and the
    target spans COUNT_CYCLES * target = 64 target, hence the factor 4.
    """
    table_ratio, target = _ratio(table_ratio, "table ratio"), _ratio(target, "target")
    return 4 * (distance(count, table_ratio, target) + table_ratio) <= limit * target


def gated(ratio, new_ratio, gate=GATE_RATIO):
    """Whether clk_en falls before a step inside the band goes out."""
    return new_ratio > ratio and new_ratio >= gate


def steps_up(centre, ratios, period=REF_PERIOD):
    """Every step N to N + 1 within ratios, from the band the search takes for N.

    The table is counted at N, as a search for N counts it. Returns one dict
    a step (ratio, new_ratio, band, count, kept, gated), with band None
    where the search fails.
    """
    ratios = sorted({_ratio(ratio, "ratio") for ratio in ratios})
    steps = []
    for ratio in ratios:
        if ratio + 1 not in ratios:
            continue
        counts = table_counts(centre, ratio, period)
        band = choose_band(counts, ratio, ratio)
        count = None if band is None else counts[band]
        steps.append({"ratio": ratio, "new_ratio": ratio + 1, "band": band, "count": count,
                      "kept": band is not None and keeps(count, ratio, ratio + 1),
                      "gated": gated(ratio, ratio + 1)})
    return steps
