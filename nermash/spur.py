# ============================================================================
# spur.py  Fourier amplitude of a ripple and its spur
# ============================================================================

import numpy as np

from .waveform import checked as _waveform


def fourier_amplitude(time, value, frequency, periods=None, detrend=True, points=256):
    """Peak amplitude of the component at frequency, over the last whole periods of the record.

    The record is resampled on a uniform grid of `points` samples a period. With detrend, the
    drift between the means of the first and the last period is removed first, because a ramp
    leaks 1 / pi of its drift per period into the first harmonic. A fitted line would not do,
    since it takes up part of the sine itself.
    """
    time, value = _waveform(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    period = 1.0 / frequency
    available = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise ValueError(f"{periods} whole periods asked, the record holds {available}")

    count = periods * points
    grid = time[-1] - periods * period + np.arange(count) * (period / points)
    grid = np.clip(grid, time[0], time[-1])
    sample = np.interp(grid, time, value)
    if detrend and periods > 1:
        drift = (sample[-points:].mean() - sample[:points].mean()) / ((periods - 1) * period)
        sample = sample - drift * (grid - grid[0])

    phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return float(2.0 * abs(np.sum(sample * phasor)) / count)


def spur_dbc(amplitude, kvco, f_ref):
    """Sideband of narrow-band FM, 20 log10(Kvco A / (2 f_ref)), with Kvco in Hz/V and A in V."""
    for name, number in (("amplitude", amplitude), ("kvco", kvco), ("f_ref", f_ref)):
        if not np.isfinite(number) or number <= 0:
            raise ValueError(f"{name} must be positive and finite, not {number}")
    return float(20.0 * np.log10(kvco * amplitude / (2.0 * f_ref)))


def zero_crossing(x, y):
    """x where y, linear between samples sorted by x, first passes through zero."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError("x and y must be one-dimensional, of equal length and at least two long")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a sample is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise ValueError("x repeats a value")
    sign = np.sign(y)
    where = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(where) == 0:
        raise ValueError("y does not change sign")
    k = where[0]
    if y[k] == y[k + 1]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError("x and y must be one-dimensional, of equal length and at least two long")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.ptp(x) == 0:
        raise ValueError("samples are not finite or x does not vary")
    return float(np.polyfit(x, y, 1)[0])


def pump_sweep(delay, current, period):
    """UP and DN currents and the static offset of a pump, from its average output current at several delays.

    delay is div behind ref and current is the mean current into cp_out over whole periods. A positive delay
    lengthens the UP pulse alone and a negative one the DN pulse alone, so the points on each side lie on a line of
    slope I_up / period or I_dn / period. The UP line gives the current at zero delay. The offset is the delay of
    zero current, read on the side where it falls.
    """
    delay = np.asarray(delay, dtype=float)
    current = np.asarray(current, dtype=float)
    if delay.ndim != 1 or delay.shape != current.shape:
        raise ValueError("delay and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(current))):
        raise ValueError("a sample is not finite")
    if not (np.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    late, early = delay > 0, delay < 0
    if np.count_nonzero(late) < 2 or np.count_nonzero(early) < 1:
        raise ValueError("the sweep needs two positive delays and one negative delay")
    if len(np.unique(delay[late])) < 2:
        raise ValueError("the positive delays repeat")

    up_slope, at_zero = np.polyfit(delay[late], current[late], 1)
    dn_slope = float(np.mean((at_zero - current[early]) / (-delay[early])))
    up, dn = up_slope * period, dn_slope * period
    if up <= 0 or dn <= 0:
        raise ValueError("a pump current comes out negative, so the sweep is not monotonic")
    offset = -at_zero / up_slope if at_zero <= 0 else -at_zero / dn_slope
    return {"up": float(up), "dn": float(dn), "offset": float(offset)}


def settled_means(means, limit=0.8, scatter=0.0):
    """Final values of per-period means that settle geometrically at one ratio shared by every row.

    means is (rows, periods), and the last three periods are used. Each row is taken as m + a r^k with its own m and
    a, and r is fitted to the last two differences of all rows together, so that a row that has nearly settled
    borrows the ratio of the rows that have not. The result is each row's last mean plus the rest of its tail.

    scatter is the size of a difference that the simulator's step control alone can make. Where every row's last
    difference lies within it, a ratio outside 0 to limit is that scatter and not a settling, so the last means are
    returned with a ratio of 0.
    """
    means = np.asarray(means, dtype=float)
    if means.ndim != 2 or means.shape[0] < 1 or means.shape[1] < 3:
        raise ValueError("means must be rows of at least three periods")
    if not np.all(np.isfinite(means)):
        raise ValueError("a mean is not finite")
    if not (np.isfinite(scatter) and scatter >= 0):
        raise ValueError("scatter must be zero or positive")
    first = means[:, -2] - means[:, -3]
    second = means[:, -1] - means[:, -2]
    power = float(np.dot(first, first))
    if power == 0:
        return means[:, -1].copy(), 0.0
    ratio = float(np.dot(first, second)) / power
    if not 0 <= ratio < limit:
        if np.all(np.abs(second) <= scatter):
            return means[:, -1].copy(), 0.0
        raise ValueError(f"the means do not settle geometrically (ratio {ratio:.3f} a period)")
    return means[:, -1] + second * ratio / (1 - ratio), ratio

