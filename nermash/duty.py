# ============================================================================
# duty.py  duty cycle of a clock waveform
# ============================================================================

import numpy as np

from .waveform import checked


def crossings(time, value, threshold):
    """Interpolated times where value passes threshold, as (rising, falling) arrays."""
    time, value = checked(time, value)

    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def duty_cycle(time, value, threshold, start=None, stop=None, periods=1):
    """High fraction of value over threshold, between the first and last rising edge in the window.

    Only whole periods count, and fewer than `periods` of them is an error.
    """
    rising, falling = crossings(time, value, threshold)
    if start is not None:
        rising, falling = rising[rising >= start], falling[falling >= start]
    if stop is not None:
        rising, falling = rising[rising <= stop], falling[falling <= stop]
    if len(rising) < periods + 1:
        raise ValueError(f"{max(len(rising) - 1, 0)} whole periods, {periods} needed")

    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]
    if len(falling) != len(rising) - 1:
        raise ValueError(f"{len(falling)} falling edges in {len(rising) - 1} periods")
    high = np.sum(falling - rising[:-1])
    return high / (last - first)


def period(time, value, threshold, start=None, stop=None):
    """Mean period between rising crossings in the window."""
    rising, _ = crossings(time, value, threshold)
    if start is not None:
        rising = rising[rising >= start]
    if stop is not None:
        rising = rising[rising <= stop]
    if len(rising) < 2:
        raise ValueError("fewer than two rising edges")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def duty_or_level(time, value, threshold, start, stop, periods=1):
    """Duty cycle as duty_cycle, or 0 or 1 for a clock that stays on one side of threshold in the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rising, falling = crossings(time, value, threshold)
    inside = np.concatenate((rising, falling))
    if not np.any((inside >= start) & (inside <= stop)):
        window = (time >= start) & (time <= stop)
        if not np.any(window):
            raise ValueError("no samples in the window")
        return float(np.all(value[window] > threshold))
    return duty_cycle(time, value, threshold, start, stop, periods)


def settling_time(time, value, threshold, start, final, window, tolerance):
    """Time from start to the first group of `window` periods after which every group's duty cycle stays within
    `tolerance` of `final` (both as fractions)."""
    rising, _ = crossings(time, value, threshold)
    edges = rising[rising >= start][::window]
    if len(edges) < 2:
        raise ValueError(f"fewer than {window} periods after the start")
    settled = None
    for begin, end in zip(edges[:-1], edges[1:]):
        if abs(duty_cycle(time, value, threshold, begin, end, window) - final) > tolerance:
            settled = None
        elif settled is None:
            settled = begin
    if settled is None:
        raise ValueError("duty cycle never settles")
    return settled - start


def _edge_times(start_times, end_times):
    """Time from each crossing in start_times to the first crossing in end_times after it."""
    index = np.searchsorted(end_times, start_times)
    keep = index < len(end_times)
    start_times, index = start_times[keep], index[keep]
    spans = end_times[index] - start_times
    if len(spans) == 0:
        raise ValueError("no complete edge")
    if len(np.unique(index)) != len(index) or (len(start_times) > 1 and np.any(end_times[index[:-1]] > start_times[1:])):
        raise ValueError("edges do not pass both levels in turn")
    return spans


def edge_rates(time, value, low, high, start=None, stop=None):
    """Mean slew of the rising and of the falling edges between the levels low and high, both positive, in units
    of value per unit of time."""
    if not low < high:
        raise ValueError("low must lie below high")
    rising_low, falling_low = crossings(time, value, low)
    rising_high, falling_high = crossings(time, value, high)
    first = -np.inf if start is None else start
    last = np.inf if stop is None else stop

    def inside(times):
        return times[(times >= first) & (times <= last)]

    rise = _edge_times(inside(rising_low), inside(rising_high))
    fall = _edge_times(inside(falling_high), inside(falling_low))
    return (high - low) / np.mean(rise), (high - low) / np.mean(fall)


def duty_slope(time, value, threshold, control, start, stop, window, least_span):
    """Slope of the duty cycle (as a fraction) against the mean of control, fitted over groups of `window`
    periods between start and stop. The control must span at least least_span over the groups."""
    time, control = checked(time, control)
    rising, _ = crossings(time, value, threshold)
    edges = rising[(rising >= start) & (rising <= stop)][::window]
    if len(edges) < 4:
        raise ValueError(f"fewer than three groups of {window} periods")
    duties, levels = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        duties.append(duty_cycle(time, value, threshold, begin, end, window))
        inside = (time >= begin) & (time <= end)
        levels.append(np.mean(control[inside]))
    if np.ptp(levels) < least_span:
        raise ValueError(f"control spans {np.ptp(levels):.3g}, at least {least_span:.3g} needed")
    return np.polyfit(levels, duties, 1)[0]


# ============================================================================
# Headroom of a current source
# ============================================================================
def _window(time, value, start, stop):
    time, value = checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    return time[inside], value[inside]


def _mean(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def saturation_headroom(time, vds, vdsat, start, stop):
    """(mean vds, mean vdsat, least vds - vdsat) of a transistor between start and stop.

    Both voltages are taken in the device's own sign, so a PMOS reads as positive like an NMOS.
    """
    window, drain = _window(time, vds, start, stop)
    _, saturation = _window(time, vdsat, start, stop)
    if np.mean(drain) <= 0 or np.mean(saturation) <= 0:
        raise ValueError("drain-source and saturation voltages must be positive")
    return _mean(window, drain), _mean(window, saturation), float(np.min(drain - saturation))


def current_ratio(time, current, reference, start, stop):
    """Mean of current over mean of reference between start and stop, for two currents of one sign."""
    window, numerator = _window(time, current, start, stop)
    _, denominator = _window(time, reference, start, stop)
    numerator, denominator = _mean(window, numerator), _mean(window, denominator)
    if denominator == 0 or numerator * denominator <= 0:
        raise ValueError("the currents must be non-zero and of one sign")
    return numerator / denominator
