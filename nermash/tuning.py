# ============================================================================
# tuning.py  oscillator frequency, band overlap and gain
# ============================================================================

import math

import numpy as np

from .waveform import checked as _trace


# ---- input checks ----

def _curve(vtune, freq):
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.ndim != 1 or vtune.shape != freq.shape or vtune.size < 2:
        raise ValueError("a tuning curve needs at least two (vtune, f) points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning curve holds a non-finite value")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must increase strictly")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    return vtune, freq


# ---- crossings and frequency ----

def crossings(time, value, level=0.0, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples."""
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be 'rise' or 'fall'")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, start, stop, level=0.0, min_cycles=4):
    """Mean frequency of the rising crossings inside [start, stop]."""
    if not stop > start:
        raise ValueError("window must have stop > start")
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings in {start:.3e} to {stop:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def whole_cycle_mean(time, value, edges):
    """Mean of value between the first and the last of edges, by trapezoids."""
    time, value = _trace(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("averaging needs two edges inside the trace")
    grid = np.concatenate(([edges[0]], time[(time > edges[0]) & (time < edges[-1])], [edges[-1]]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return area / (edges[-1] - edges[0])


# ---- gain ----

def kvco(vtune, freq, low, high):
    """Secant slope of f over [low, high] in Hz/V, from the interpolated curve."""
    vtune, freq = _curve(vtune, freq)
    if not (vtune[0] <= low < high <= vtune[-1]):
        raise ValueError("gain window lies outside the tuning curve")
    f_low, f_high = np.interp([low, high], vtune, freq)
    return (f_high - f_low) / (high - low)


def kvco_spread(vtune, freq, low, high):
    """Half the range of the local slopes inside [low, high], as a percentage of their mean."""
    vtune, freq = _curve(vtune, freq)
    if not (vtune[0] <= low < high <= vtune[-1]):
        raise ValueError("gain window lies outside the tuning curve")
    inside = vtune[(vtune > low) & (vtune < high)]
    points = np.concatenate(([low], inside, [high]))
    if points.size < 3:
        raise ValueError("spread needs a point inside the window")
    slopes = np.diff(np.interp(points, vtune, freq)) / np.diff(points)
    mean = kvco(vtune, freq, low, high)
    if mean == 0:
        raise ValueError("gain is zero over the window")
    return 100.0 * (slopes.max() - slopes.min()) / (2.0 * abs(mean))


# ---- band overlap ----

def _span(vtune, freq, window):
    if window is None:
        return freq.min(), freq.max()
    low, high = window
    if not (vtune[0] <= low < high <= vtune[-1]):
        raise ValueError("overlap window lies outside the tuning curve")
    inside = vtune[(vtune > low) & (vtune < high)]
    values = np.interp(np.concatenate(([low], inside, [high])), vtune, freq)
    return values.min(), values.max()


def pair_overlap(curve_a, curve_b, mid, window=None):
    """Overlap of two bands as a percentage of the step between their frequencies at mid.

    Each curve is a (vtune, f) pair. window = (low, high) counts only the frequencies that
    vtune reaches inside it. A gap between the bands gives a negative result.
    """
    va, fa = _curve(*curve_a)
    vb, fb = _curve(*curve_b)
    step = abs(np.interp(mid, va, fa) - np.interp(mid, vb, fb))
    if step == 0:
        raise ValueError("bands have the same frequency at mid")
    low_a, high_a = _span(va, fa, window)
    low_b, high_b = _span(vb, fb, window)
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * shared / step


def least_overlap(curves, mid, window=None):
    """Least overlap over adjacent bands, with the lower band index of that pair.

    curves maps band number to (vtune, f), and every band from 0 up must be present.
    """
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(len(bands))):
        raise ValueError("curves must hold bands 0, 1, ... without a gap")
    worst = (math.inf, None)
    for band in bands[:-1]:
        share = pair_overlap(curves[band], curves[band + 1], mid, window)
        if share < worst[0]:
            worst = (share, band)
    return worst


# ---- comparator threshold ----

def threshold(time, vin, vout, level, start, stop):
    """Input level at which vout crosses level, averaged over one rising and one falling ramp.

    [start, stop] holds a ramp of vin up through the threshold and back down, and vout
    follows vin in the same sense. The average removes the comparator's delay.
    """
    time, vin = _trace(time, vin)
    _, vout = _trace(time, vout)
    if not stop > start:
        raise ValueError("window must have stop > start")
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], vout[inside], level, "rise")
    falls = crossings(time[inside], vout[inside], level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"{rises.size} rising and {falls.size} falling crossings, one of each expected")
    if not falls[0] > rises[0]:
        raise ValueError("output falls before it rises, so it does not follow the ramp")
    up, down = np.interp([rises[0], falls[0]], time, vin)
    return 0.5 * (up + down)
