# ============================================================================
# swing.py  clock swing and oscillator start-up
# ============================================================================

import numpy as np

from .tuning import crossings
from .waveform import checked as _trace


# ---- swing per cycle ----

def cycle_swings(time, value, edges):
    """Peak-to-peak of value in each interval between consecutive edges."""
    time, value = _trace(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("a swing needs at least two edges")
    if np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("edges must increase and lie inside the trace")
    index = np.searchsorted(time, edges)
    swings = []
    for first, last in zip(index[:-1], index[1:]):
        piece = value[first:last + 1]
        if piece.size < 4:
            raise ValueError("fewer than four samples in a cycle")
        swings.append(piece.max() - piece.min())
    return np.array(swings)


def side_swing(time, value, reference, start, stop, min_cycles=3):
    """Mean peak-to-peak of one side over the whole cycles of reference inside [start, stop]."""
    if not stop > start:
        raise ValueError("window must have stop > start")
    edges = crossings(time, reference)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings in {start:.3e} to {stop:.3e} s")
    return float(np.mean(cycle_swings(time, value, edges)))


def least_side_swing(time, sides, reference, windows):
    """Least swing over every side and window, with the side's index and the window's index.

    sides is a list of single-ended traces on the same time axis, and reference is the
    differential trace whose rising crossings cut the cycles.
    """
    if len(sides) == 0 or len(windows) == 0:
        raise ValueError("least swing needs at least one side and one window")
    worst = (np.inf, None, None)
    for number, (start, stop) in enumerate(windows):
        for side, value in enumerate(sides):
            swing = side_swing(time, value, reference, start, stop)
            if swing < worst[0]:
                worst = (swing, side, number)
    return worst


# ---- start-up ----

def start_time(time, value, enable, settled, fraction=0.9):
    """Time from enable until the cycle swing of value first reaches fraction of its settled swing.

    The settled swing is the mean over the cycles that start at or after settled, and the
    time is read at the middle of the first cycle that reaches it.
    """
    time, value = _trace(time, value)
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    if not time[0] <= enable < settled < time[-1]:
        raise ValueError("enable and settled must lie in order inside the trace")
    edges = crossings(time, value - np.mean(value[time >= settled]))
    edges = edges[edges >= enable]
    if edges.size < 2:
        raise ValueError("the trace never oscillates after enable")
    swings = cycle_swings(time, value, edges)
    late = swings[edges[:-1] >= settled]
    if late.size < 3:
        raise ValueError("fewer than three settled cycles")
    final = np.mean(late)
    reached = np.nonzero(swings >= fraction * final)[0]
    if reached.size == 0:
        raise ValueError("the swing never reaches its settled value")
    first = reached[0]
    return float(0.5 * (edges[first] + edges[first + 1]) - enable)
