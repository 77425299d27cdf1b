# ============================================================================
# waveform.py  checks on a simulated waveform
# ============================================================================
"""The one check every measurement makes on a (time, value) pair."""

import numpy as np


def checked(time, value):
    """time and value as float arrays, or ValueError when they are not one usable waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, value
