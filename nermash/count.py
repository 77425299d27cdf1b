# ============================================================================
# count.py  divider period counts from simulated waveforms
# ============================================================================
"""Edges, oscillator cycles per divider period, and count errors."""

import numpy as np

from .waveform import checked as _trace


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _trace(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} must increase strictly")
    return edges


def cycles_between(clock_edges, output_edges):
    """Clock edges in each output period (after one output edge, up to and at the next)."""
    clock = _edges(clock_edges, "clock edges")
    output = _edges(output_edges, "output edges")
    if len(output) < 2:
        raise ValueError("at least two output edges are needed for one period")
    if len(clock) == 0 or clock[0] > output[0] or clock[-1] < output[-1]:
        raise ValueError("clock edges must span every output period")
    index = np.searchsorted(clock, output, side="right")
    return np.diff(index)


def code_at(time, bits, instants, level, margin=0.0):
    """Integer formed by the bit waveforms (LSB first) at each instant.

    A bit closer to level than margin at an instant is still switching and raises ValueError.
    """
    if len(bits) == 0:
        raise ValueError("no bit waveforms")
    instants = _edges(instants, "instants")
    code = np.zeros(len(instants), dtype=int)
    for weight, wave in enumerate(bits):
        t, v = _trace(time, wave)
        if len(instants) and (instants[0] < t[0] or instants[-1] > t[-1]):
            raise ValueError("instants lie outside the waveform")
        sample = np.interp(instants, t, v)
        if np.any(np.abs(sample - level) < margin):
            raise ValueError(f"bit {weight} is switching at a sampling instant")
        code += (sample >= level).astype(int) << weight
    return code


def count_errors(counts, expected):
    """Number of periods whose count differs from the expected one."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.ndim != 1 or counts.shape != expected.shape:
        raise ValueError("counts and expected must be 1-D and of the same length")
    if len(counts) == 0:
        raise ValueError("nothing was counted")
    return int(np.count_nonzero(counts != expected))


def last_before(edges, instants):
    """Latest edge before each instant; ValueError when an instant has none."""
    edges = _edges(edges, "edges")
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(edges, instants) - 1
    if len(instants) == 0 or np.any(index < 0):
        raise ValueError("an instant has no edge before it")
    return edges[index]


def first_after(edges, instants):
    """Earliest edge after each instant; ValueError when an instant has none."""
    edges = _edges(edges, "edges")
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(edges, instants, side="right")
    if len(instants) == 0 or np.any(index >= len(edges)):
        raise ValueError("an instant has no edge after it")
    return edges[index]


def read_window(divider_edges, reads):
    """Least time from a divider edge to the next read of p by any cell."""
    divider = _edges(divider_edges, "divider edges")
    return float(np.min(first_after(np.sort(reads), divider) - divider))


def pair_errors(clock_edges, cell_edges, next_edges, asked, keep):
    """Count errors of a 2/3 cell whose next cell divides by 2.

    Each period of the next cell must hold 4 + p clock cycles, with p the cell's own p over that period, and each
    period of the cell 2 or 3. The result adds the next cell's wrong periods (where keep is true) to the cell's
    periods of any other length.
    """
    asked = np.asarray(asked)
    keep = np.asarray(keep, dtype=bool)
    pairs = cycles_between(clock_edges, next_edges)
    if asked.shape != pairs.shape or keep.shape != pairs.shape:
        raise ValueError("asked and keep must give one value for each period of the next cell")
    if not np.all(np.isin(asked[keep], (0, 1))):
        raise ValueError("p must be 0 or 1")
    if not np.any(keep):
        raise ValueError("no period of the next cell is kept")
    singles = cycles_between(clock_edges, cell_edges)
    return count_errors(pairs[keep], 4 + asked[keep]) + int(np.count_nonzero(~np.isin(singles, (2, 3))))


def highest_passing(frequencies, errors):
    """Highest frequency of a sweep below which every frequency, and itself, had no error; None when the lowest failed."""
    frequencies = np.asarray(frequencies, dtype=float)
    errors = np.asarray(errors)
    if frequencies.ndim != 1 or frequencies.shape != errors.shape or len(frequencies) == 0:
        raise ValueError("frequencies and errors must be 1-D and of the same length")
    order = np.argsort(frequencies)
    if np.any(np.diff(frequencies[order]) == 0):
        raise ValueError("a frequency is listed twice")
    best = None
    for frequency, error in zip(frequencies[order], errors[order]):
        if error != 0:
            break
        best = float(frequency)
    return best
