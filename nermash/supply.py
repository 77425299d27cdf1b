# ============================================================================
# supply.py  mean supply power over a window
# ============================================================================
"""Mean power drawn from a supply source."""

import numpy as np


def mean_power(time, current, volts, start):
    """Mean of volts times the current drawn, from `start` to the end of the run.

    current is the current drawn from the supply, positive when the circuit takes power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be two 1-D arrays of the same length")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise ValueError("time must increase and the current must be finite")
    keep = time >= start
    if np.count_nonzero(keep) < 10 or time[-1] - start <= 0 or start < time[0]:
        raise ValueError("the window holds too few points of the run")
    window, drawn = time[keep], current[keep]
    return volts * np.trapezoid(drawn, window) / (window[-1] - window[0])
