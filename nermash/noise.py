# ============================================================================
# noise.py  phase-noise sources, loop shaping and jitter
# ============================================================================
"""Phase noise of the synthesizer by source, as single-sideband L(f) in dBc/Hz.

Every spectrum here is an estimate. ngspice has no periodic noise analysis,
so the oscillator's share comes from a kicked transient and .noise at fixed
bias points, and the rest from .noise at the pump's states and from
formulas. Densities of noise currents and voltages are one-sided.
"""

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _offsets(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("offset frequencies must be a sequence of two or more values")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("offset frequencies must be positive, finite and increasing")
    return freq


def _finite(name, value, positive=False):
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} is empty or holds a value that is not finite")
    if positive and np.any(value <= 0):
        raise ValueError(f"{name} must be positive")
    return value


def to_dbc(ratio):
    return 10 * np.log10(np.maximum(ratio, 1e-300))


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


# ----------------------------------------------------------------------------
# Jitter integral
# ----------------------------------------------------------------------------

def jitter(freq, l_dbc, carrier, f_low=10e3, f_high=40e6):
    """RMS jitter in seconds of L(f) integrated over both sidebands from f_low to f_high.

    Each interval between grid points is integrated as a power law, which is
    exact for the flat and 1/f^n pieces that phase-noise spectra are made of.
    """
    freq = _offsets(freq)
    level = from_dbc(_finite("L(f)", l_dbc))
    _finite("carrier", carrier, positive=True)
    if level.shape != freq.shape:
        raise ValueError("L(f) and its frequencies differ in length")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is not inside the grid {freq[0]:g} to {freq[-1]:g} Hz")

    # clip the grid to the band, interpolating on log-log axes
    inside = (freq > f_low) & (freq < f_high)
    edges = np.log10([f_low, f_high])
    ends = np.interp(edges, np.log10(freq), np.log10(level))
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    s = np.concatenate(([10 ** ends[0]], level[inside], [10 ** ends[1]]))

    f0, f1, s0, s1 = f[:-1], f[1:], s[:-1], s[1:]
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    power = np.where(np.abs(slope + 1) < 1e-9,
                     s0 * f0 * np.log(f1 / f0),
                     s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    return float(np.sqrt(2 * power.sum()) / (2 * np.pi * carrier))


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def low_pass(gain):
    """|G / (1 + G)|^2, which carries reference-side noise to the output (times N^2)."""
    gain = np.asarray(gain, dtype=complex)
    return np.abs(gain / (1 + gain)) ** 2


def high_pass(gain):
    """|1 / (1 + G)|^2, which carries the oscillator's own noise to the output."""
    gain = np.asarray(gain, dtype=complex)
    return np.abs(1 / (1 + gain)) ** 2


# ----------------------------------------------------------------------------
# Oscillator: impulse sensitivity
# ----------------------------------------------------------------------------

def kick_response(crossings, kicks, before, after):
    """Phase of each kick in the cycle (rad) and the phase step it leaves (rad).

    crossings are the rising zero crossings of the differential tank voltage.
    Around each kick a line is fitted to the crossings in `before` and in
    `after` (seconds relative to the kick, as (start, stop) pairs), and the
    step is the difference of the two lines at the kick. A positive step
    means that the edges come earlier.
    """
    crossings = _finite("crossings", crossings)
    kicks = _finite("kicks", kicks)
    if crossings.ndim != 1 or np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings must increase")
    phases, steps = [], []
    for kick in kicks:
        early = crossings[(crossings >= kick - before[0]) & (crossings <= kick - before[1])]
        late = crossings[(crossings >= kick + after[0]) & (crossings <= kick + after[1])]
        if len(early) < 3 or len(late) < 3:
            raise ValueError(f"too few crossings around the kick at {kick:.4g} s")
        count_early = np.arange(len(early))
        fit_early = np.polyfit(count_early, early, 1)
        period = fit_early[0]
        # number the late crossings from the early ones so both lines count the same cycles
        count_late = np.round((late - np.polyval(fit_early, 0)) / period)
        fit_late = np.polyfit(count_late, late, 1)
        at = (kick - fit_early[1]) / period
        shift = np.polyval(fit_late, at) - np.polyval(fit_early, at)
        last = early[early <= kick]
        if len(last) == 0:
            raise ValueError(f"no crossing before the kick at {kick:.4g} s")
        phases.append(2 * np.pi * ((kick - last[-1]) / period % 1.0))
        steps.append(-2 * np.pi * shift / period)
    return np.array(phases), np.array(steps)


def fourier_fit(phases, values, harmonics=5):
    """Coefficients (c0/2, a1, b1, a2, b2, ...) of a least-squares Fourier series in the phase."""
    phases = _finite("phases", phases)
    values = _finite("values", values)
    if phases.shape != values.shape or phases.ndim != 1:
        raise ValueError("phases and values differ in shape")
    if len(phases) < 2 * harmonics + 2:
        raise ValueError(f"{len(phases)} points are too few for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def isf_phase_noise(freq, isf, carrier_density, low_density=None, sign=None):
    """L(f) as a ratio from the Hajimiri-Lee impulse sensitivity of one noise source.

    isf holds the phase step per unit of injected charge (rad/C) at evenly
    spaced phases of the cycle, and carrier_density the source's current
    density (A^2/Hz) into the tank at the same phases, taken near the carrier.
    Its rms over the cycle sets the 1/f^2 part. low_density (phases x offsets)
    is the density at the offset frequency itself. Its excess over the
    carrier density is flicker noise, which the cycle's mean of the effective
    sensitivity, isf times the root of the density, upconverts. .noise gives
    densities without a sign, so sign (+1 or -1 at each phase) restores the
    direction of the injected current, and is +1 throughout for a source that
    feeds one tank node.
    """
    freq = _offsets(freq)
    isf = _finite("isf", isf)
    carrier_density = _finite("carrier density", carrier_density)
    if isf.shape != carrier_density.shape or isf.ndim != 1:
        raise ValueError("isf and carrier density need one value for each phase")
    if np.any(carrier_density < 0):
        raise ValueError("a noise density is negative")
    omega = 2 * np.pi * freq
    white = np.mean(isf**2 * carrier_density)
    flicker = np.zeros_like(freq)
    if low_density is not None:
        low_density = _finite("low density", low_density)
        if low_density.shape != (len(isf), len(freq)):
            raise ValueError("low density must be phases by offsets")
        sign = np.ones_like(isf) if sign is None else _finite("sign", sign)
        if sign.shape != isf.shape or not np.all(np.abs(sign) == 1):
            raise ValueError("sign must be +1 or -1 at each phase")
        excess = np.sqrt(np.clip(low_density - carrier_density[:, None], 0, None))
        flicker = np.mean((isf * sign)[:, None] * excess, axis=0) ** 2
    return (white + flicker) / (2 * omega**2)


# ----------------------------------------------------------------------------
# Sources referred to the output
# ----------------------------------------------------------------------------

def _grid_density(grid, density):
    density = _finite("density", density)
    if density.shape != grid.shape or np.any(density < 0):
        raise ValueError("density must be one value, not negative, at each grid frequency")
    return density


def windowed_density(freq, grid, density, share, f_ref, harmonics=64):
    """Density at freq of a current that reaches the filter for share of every reference cycle.

    The charge of each cycle is the current seen through a window of
    share / f_ref, so every band about a multiple of f_ref aliases down with
    the window's sinc^2. White noise is scaled by share, and noise much slower
    than the window by share^2.
    """
    if not 0 < share <= 1:
        raise ValueError(f"share {share!r} of the cycle is outside 0 to 1")
    if share < 1:
        return pulse_density(freq, grid, density, [(1.0, 0.0, share)], f_ref, harmonics=harmonics)
    grid = _offsets(grid)
    return np.interp(np.log10(_offsets(freq)), np.log10(grid), _grid_density(grid, density))


def pulse_density(freq, grid, density, pulses, f_ref, skip_mean=False, harmonics=64):
    """Density at freq of a noise that scales a current made of pulses in every reference cycle.

    density is the source's density per ampere of the current it scales
    (1/Hz), and pulses hold (amplitude in A, start, share) with start and
    share as parts of the cycle. The charge of each cycle is the noise seen
    through the cycle's current w(t), so the band about every multiple of
    f_ref aliases down with the window's transform W. skip_mean drops the
    band about zero offset, which the loop nulls when the pulses carry no net
    charge at lock.
    """
    freq = _offsets(freq)
    grid = _offsets(grid)
    density = _grid_density(grid, density)
    if len(pulses) == 0:
        raise ValueError("a pulse train needs at least one pulse")
    for amplitude, start, share in pulses:
        _finite("pulse amplitude", amplitude)
        if not (0 < share <= 1 and 0 <= start and start + share <= 1 + 1e-12):
            raise ValueError(f"pulse from {start!r} for {share!r} of the cycle does not fit in one cycle")
    total = np.zeros_like(freq)
    for m in range(-harmonics, harmonics + 1):
        if skip_mean and m == 0:
            continue
        shifted = freq + m * f_ref
        away = np.abs(shifted)
        if np.any((away < grid[0]) | (away > grid[-1])):
            raise ValueError(f"the density grid {grid[0]:g} to {grid[-1]:g} Hz does not reach harmonic {m}")
        # transform of each pulse over f_ref, centred on its own middle
        window = np.zeros_like(freq, dtype=complex)
        for amplitude, start, share in pulses:
            middle = (start + share / 2) / f_ref
            window += amplitude * share * np.sinc(shifted * share / f_ref) * np.exp(-2j * np.pi * shifted * middle)
        total += np.abs(window) ** 2 * np.interp(np.log10(away), np.log10(grid), density)
    return total


def pump_phase_noise(freq, current_density, icp, ratio, gain):
    """L(f) of the pump's current noise (A^2/Hz, averaged over the reference cycle)."""
    freq = _offsets(freq)
    current_density = _finite("pump current density", current_density)
    _finite("icp", icp, positive=True)
    return 0.5 * (2 * np.pi / icp) ** 2 * current_density * ratio**2 * low_pass(gain)


def resistor_phase_noise(freq, which, r1, c1, c2, r3, c3, kvco, gain, celsius=27.0):
    """L(f) of the thermal noise of R1 or R3, through the filter to vtune and the oscillator."""
    freq = _offsets(freq)
    s = 2j * np.pi * freq
    density = 4 * BOLTZMANN * (celsius + KELVIN) * (r1 if which == "r1" else r3)
    output = r3 + 1 / (s * c3)
    if which == "r1":
        branch = r1 + 1 / (s * c1)
        node = (1 / branch) / (s * c2 + 1 / branch + 1 / output)
        transfer = node / (1 + s * c3 * r3)
    elif which == "r3":
        rest = 1 / (s * c2 + s * c1 / (1 + s * c1 * r1))
        transfer = 1 / (s * c3) / (rest + output)
    else:
        raise ValueError(f"no filter resistor {which!r}")
    return 0.5 * (kvco / freq) ** 2 * np.abs(transfer) ** 2 * density * high_pass(gain)


def reference_phase_noise(freq, floor_dbc, ratio, gain):
    """L(f) of a flat reference floor, multiplied by the ratio inside the loop."""
    freq = _offsets(freq)
    return from_dbc(floor_dbc) * ratio**2 * low_pass(gain) * np.ones_like(freq)


def edge_phase_noise(freq, sigma, f_ref, carrier, gain):
    """L(f) of white, independent timing noise of sigma seconds on every detector edge."""
    freq = _offsets(freq)
    _finite("edge jitter", sigma)
    timing = 2 * sigma**2 / f_ref
    return 0.5 * (2 * np.pi * carrier) ** 2 * timing * low_pass(gain) * np.ones_like(freq)


def quantization_frequency_noise(freq, f_ref, order=3):
    """One-sided density (per Hz) of the modulator's ratio error, (1 - z^-1)^order of a uniform LSB."""
    freq = _offsets(freq)
    return 2 / (12 * f_ref) * (2 * np.sin(np.pi * freq / f_ref)) ** (2 * order)


def quantization_phase_noise(freq, f_ref, gain=None, order=3):
    """L(f) of the quantization phase at the output, 2 pi / N times the oscillator period per count.

    The divider's phase error is the running sum of the ratio error in
    oscillator periods, which is 2 pi / N of a reference cycle each and
    N times that at the output, so one count is 2 pi at the output.
    """
    freq = _offsets(freq)
    cycles = quantization_frequency_noise(freq, f_ref, order) / (2 * np.sin(np.pi * freq / f_ref)) ** 2
    shaped = 1.0 if gain is None else low_pass(gain)
    return 0.5 * (2 * np.pi) ** 2 * cycles * shaped
