# ============================================================================
# phase.py  phase error, lock error and pump sign of the loop
# ============================================================================
"""Phase error of the divider against the reference, cycle by cycle."""

import numpy as np


class PhaseError(ValueError):
    """The edges or ratios cannot be paired into reference cycles."""


def _edges(values, what):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise PhaseError(f"{what}: needs two or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise PhaseError(f"{what}: edge times must increase")
    return edges


def pair(reference, divider, period):
    """(reference edges, divider minus reference) for each divider edge, paired by cycle.

    The first divider edge is paired with its nearest reference edge and the rest follow in order, so a slip
    of a whole cycle shows as an error of a period rather than being hidden by a fresh nearest match.
    """
    reference = _edges(reference, "reference edges")
    divider = _edges(divider, "divider edges")
    start = int(np.argmin(np.abs(reference - divider[0])))
    count = min(len(divider), len(reference) - start)
    if count < 2:
        raise PhaseError("fewer than two divider edges have a reference edge to pair with")
    if abs(divider[0] - reference[start]) > period / 2:
        raise PhaseError("the first divider edge lies more than half a period from every reference edge")
    return reference[start:start + count], divider[:count] - reference[start:start + count]


def quantization(ratios, mean_ratio, vco_period):
    """Phase of each divider edge that the ratio sequence itself puts there, relative to the first edge."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) == 0 or not np.all(np.isfinite(ratios)):
        raise PhaseError("ratios: needs one or more finite values")
    if not (mean_ratio > 0 and vco_period > 0):
        raise PhaseError("mean ratio and oscillator period must be positive")
    return np.concatenate([[0.0], np.cumsum(ratios - mean_ratio)]) * vco_period


def lock_error(errors, window=32):
    """Largest deviation from the mean over the last `window` cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < window or not np.all(np.isfinite(errors)):
        raise PhaseError(f"lock error: needs {window} or more finite cycles, got {errors.size}")
    tail = errors[-window:]
    return float(np.max(np.abs(tail - tail.mean())))


def wrong_sign(errors, charges, settled, threshold=50e-12):
    """Cycles whose error is over `threshold` from `settled` and whose net pump charge does not oppose it.

    A positive error is a late divider edge, which the pump must answer with positive charge into the filter.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) == 0:
        raise PhaseError("wrong sign: errors and charges must be two lists of the same length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise PhaseError("wrong sign: errors and charges must be finite")
    offset = errors - settled
    judged = np.abs(offset) > threshold
    return int(np.sum(judged & (np.sign(charges) != np.sign(offset)))), int(np.sum(judged))


def zero_charge_error(errors, charges):
    """Error at which a straight line fitted to (error, charge) gives no net charge.

    This is the settled error of a run too short to settle. The line's slope is not used, so a pump of the
    wrong sign still gives its zero, and wrong_sign then counts its cycles.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 3:
        raise PhaseError("zero charge: errors and charges must be two lists of the same length, three or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise PhaseError("zero charge: errors and charges must be finite")
    if np.ptp(errors) == 0:
        raise PhaseError("zero charge: the errors do not spread, so no line can be fitted")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope == 0 or not np.isfinite(slope):
        raise PhaseError("zero charge: the charge does not follow the error")
    return float(-intercept / slope)


def net_charge(time, traces, caps, centres, width, smoothing=0.0):
    """Charge into a set of capacitors over a window of `width` about each centre.

    traces and caps are matched lists of voltage waveforms and capacitances. Each voltage is averaged over
    `smoothing` seconds about the window's ends, so that a ripple faster than that does not count as charge.
    A window that leaves the run gives NaN.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PhaseError("net charge: time must be increasing, with two or more points")
    if len(traces) != len(caps) or not traces:
        raise PhaseError("net charge: one capacitance for each trace")
    waves = [np.asarray(trace, dtype=float) for trace in traces]
    if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in waves):
        raise PhaseError("net charge: every trace must be finite and as long as time")
    areas = [np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)]) for wave in waves]

    def level(index, at):
        if smoothing <= 0:
            return np.interp(at, time, waves[index])
        low, high = at - smoothing / 2, at + smoothing / 2
        return (np.interp(high, time, areas[index]) - np.interp(low, time, areas[index])) / smoothing

    charges = []
    for centre in np.asarray(centres, dtype=float):
        start, stop = centre - width / 2, centre + width / 2
        if start - smoothing / 2 < time[0] or stop + smoothing / 2 > time[-1]:
            charges.append(np.nan)
            continue
        charges.append(sum(cap * (level(index, stop) - level(index, start)) for index, cap in enumerate(caps)))
    return np.array(charges)


# ============================================================================
# Step response
# ============================================================================

def _response(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 3:
        raise PhaseError("step response: times and errors must be two lists of the same length, three or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise PhaseError("step response: times and errors must be finite")
    if np.any(np.diff(times) <= 0):
        raise PhaseError("step response: times must increase")
    if errors[0] == 0:
        raise PhaseError("step response: the first error is zero, so there is no step to settle from")
    return times, errors


def settling_time(times, errors, tolerance):
    """Time from the first sample until |error| stays within tolerance.

    errors are already referred to the settled value. The crossing into the band is interpolated between
    the last sample outside it and the next one. A response that ends outside the band raises PhaseError.
    """
    times, errors = _response(times, errors)
    if not tolerance > 0:
        raise PhaseError("settling time: the tolerance must be positive")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(errors) - 1:
        raise PhaseError(f"settling time: the response ends outside {tolerance:.3g}")
    before, after = abs(errors[last]), abs(errors[last + 1])
    fraction = (before - tolerance) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - times[0])


def overshoot(errors):
    """Largest excursion past the settled value, opposite to the first error, as a fraction of it."""
    _, errors = _response(np.arange(np.size(errors), dtype=float), errors)
    return float(max(0.0, np.max(-np.sign(errors[0]) * errors)) / abs(errors[0]))


def relative_error_pct(model, transistor):
    """Difference of a model figure from the transistors', in percent of the transistors'."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor == 0:
        raise PhaseError("relative error: both figures must be finite and the transistors' non-zero")
    return float(100 * abs(model - transistor) / abs(transistor))
