# ============================================================================
# mash.py  bit-exact copy of mash111 and divctl
# ============================================================================

import numpy as np

FRAC_BITS = 24
MODULUS = 1 << FRAC_BITS
LFSR_BITS = 23
LFSR_MASK = (1 << LFSR_BITS) - 1
LFSR_SEED = 0x7FFFFF
P_RESET = 8
U_MIN = -3
U_MAX = 4


# ----------------------------------------------------------------------------
# Modulator and divider control
# ----------------------------------------------------------------------------

class Mash111:
    """Register-level copy of mash111 followed by divctl, clocked by clock()."""

    def __init__(self, seed=LFSR_SEED):
        if not 0 < seed <= LFSR_MASK:
            raise ValueError(f"LFSR seed {seed!r} must be a nonzero {LFSR_BITS}-bit value")
        self.seed = seed
        self.reset()

    def reset(self):
        self.lfsr = self.seed
        self.acc = [0, 0, 0]
        self.carry = [0, 0, 0]
        self.carry1_delay = [0, 0]
        self.carry2_delay = [0, 0]
        self.carry3_delay = [0, 0]
        self.u = 0
        self.p = P_RESET

    def clock(self, frac, dither=False, n_int=24):
        """Apply one rising edge of div_clk and return p after it."""
        if not 0 <= frac < MODULUS:
            raise ValueError(f"frac {frac!r} is outside 0 to 2^{FRAC_BITS} - 1")
        if not 0 <= n_int < 32:
            raise ValueError(f"n_int {n_int!r} is not a 5-bit value")

        # every right-hand side below is a register value before the edge
        dither_bit = (self.lfsr >> 22) & 1 if dither else 0
        lfsr_next = ((self.lfsr << 1) & LFSR_MASK) | (((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1)

        sums = (self.acc[0] + frac + dither_bit,
                self.acc[1] + self.acc[0],
                self.acc[2] + self.acc[1])

        c1_d1, c1_d2 = self.carry1_delay
        c2_d1, c2_d2 = self.carry2_delay
        c3_d1, c3_d2 = self.carry3_delay
        c3 = self.carry[2]
        u_next = c1_d2 + (c2_d1 - c2_d2) + (c3 - 2 * c3_d1 + c3_d2)

        modulus = n_int + self.u - 16
        p_next = modulus & 0xF

        # register update
        self.lfsr = lfsr_next
        self.carry1_delay = [self.carry[0], c1_d1]
        self.carry2_delay = [self.carry[1], c2_d1]
        self.carry3_delay = [self.carry[2], c3_d1]
        self.acc = [total & (MODULUS - 1) for total in sums]
        self.carry = [total >> FRAC_BITS for total in sums]
        self.u = u_next
        self.p = p_next
        return self.p


def run(frac, cycles, dither=False, n_int=24, seed=LFSR_SEED):
    """Return u and p after reset and after each of `cycles` edges.

    frac may be one word or a sequence with one word for each edge. Index 0 of
    each result is the reset state, and index k is the state after edge k.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if np.ndim(frac) == 0:
        words = [int(frac)] * cycles
    else:
        words = [int(word) for word in frac]
        if len(words) != cycles:
            raise ValueError(f"{len(words)} fraction words given for {cycles} cycles")

    model = Mash111(seed)
    u = np.empty(cycles + 1, dtype=np.int64)
    p = np.empty(cycles + 1, dtype=np.int64)
    u[0], p[0] = model.u, model.p
    for k, word in enumerate(words, start=1):
        p[k] = model.clock(word, dither, n_int)
        u[k] = model.u
    return u, p


# ----------------------------------------------------------------------------
# Trace checks
# ----------------------------------------------------------------------------

def parse_trace(text, columns=3):
    """Parse lines of `cycle value ...` integers, with cycles counting from 0.

    Raises ValueError on a short, long or non-numeric line, a cycle out of
    order, or an empty trace.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"line {number} has {len(fields)} fields, expected {columns}: {line!r}")
        try:
            values = [int(field) for field in fields]
        except ValueError:
            raise ValueError(f"line {number} is not numeric: {line!r}") from None
        if values[0] != len(rows):
            raise ValueError(f"line {number} is cycle {values[0]}, expected {len(rows)}")
        rows.append(values)
    if not rows:
        raise ValueError("trace is empty")
    return np.array(rows, dtype=np.int64)


def mismatches(expected, actual):
    """Return the indices where two equally long integer sequences differ."""
    expected = np.asarray(expected)
    actual = np.asarray(actual)
    if expected.shape != actual.shape:
        raise ValueError(f"sequences differ in length: {expected.shape} against {actual.shape}")
    return np.flatnonzero(expected != actual).tolist()


def compare_trace(text, u, p):
    """Compare an RTL trace of `cycle u p` lines with the model's u and p.

    Returns the cycles that differ, and raises ValueError when the trace is
    garbled or has a different number of cycles.
    """
    rows = parse_trace(text, columns=3)
    if len(rows) != len(u) or len(rows) != len(p):
        raise ValueError(f"trace has {len(rows)} cycles, model has {len(u)}")
    return sorted(set(mismatches(u, rows[:, 1])) | set(mismatches(p, rows[:, 2])))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def noise_slope(samples, f_low, f_high, segment=4096):
    """Slope in dB per decade of the averaged Hann periodogram of samples.

    The mean is removed first, and f_low and f_high are fractions of the
    sample rate. The fit is a least-squares line of 10 log10(PSD) against
    log10(f) over the bins between them.
    """
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or not np.all(np.isfinite(data)):
        raise ValueError("samples must be a finite one-dimensional sequence")
    if not 0 < f_low < f_high < 0.5:
        raise ValueError(f"band {f_low} to {f_high} is not inside 0 to 0.5")
    if len(data) < 2 * segment:
        raise ValueError(f"{len(data)} samples are fewer than two segments of {segment}")

    data = data - data.mean()
    window = np.hanning(segment)
    step = segment // 2
    count = (len(data) - segment) // step + 1
    power = np.zeros(segment // 2 + 1)
    for index in range(count):
        chunk = data[index * step:index * step + segment]
        power += np.abs(np.fft.rfft(chunk * window)) ** 2
    power /= count

    freq = np.fft.rfftfreq(segment)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 4:
        raise ValueError("fewer than four bins lie inside the band")
    if np.any(power[band] <= 0):
        raise ValueError("the spectrum has empty bins inside the band")
    slope, _ = np.polyfit(np.log10(freq[band]), 10 * np.log10(power[band]), 1)
    return float(slope)


def mean_bound(cycles):
    """Largest |mean(u) - frac / 2^24| over the `cycles` edges after reset.

    The pipeline holds u at 0 for the first three edges, the shaped error sums
    to a second difference of the last residue (below 2 in magnitude), and the
    dither adds at most one LSB of the fraction.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    return (3 + 2) / cycles + 1 / MODULUS


# ----------------------------------------------------------------------------
# Waveform checks for the d_cosim runs
# ----------------------------------------------------------------------------

def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("time and wave must be equally long sequences of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time does not increase")
    return time, wave


def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level, rising or falling."""
    time, wave = _waveform(time, wave)
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bus_samples(time, bits, level, instants):
    """Integer value of a bus (LSB first) sampled at each instant."""
    if len(bits) == 0:
        raise ValueError("bus has no bits")
    instants = np.asarray(instants, dtype=float)
    value = np.zeros(len(instants), dtype=np.int64)
    for weight, wave in enumerate(bits):
        t, v = _waveform(time, wave)
        if len(instants) and (instants.min() < t[0] or instants.max() > t[-1]):
            raise ValueError("a sampling instant lies outside the waveform")
        value |= (np.interp(instants, t, v) > level).astype(np.int64) << weight
    return value


def clock_to_output(time, clock, bits, level, edges=None):
    """Delays from each rising clock edge to the bus bits that change after it.

    A bit's first crossing of level inside the clock period that follows an
    edge counts as its change. Returns an array of delays, one for each bit
    change.
    """
    if edges is None:
        edges = crossings(time, clock, level, rising=True)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges")
    delays = []
    for wave in bits:
        changes = np.sort(np.concatenate([crossings(time, wave, level, True),
                                          crossings(time, wave, level, False)]))
        for start, stop in zip(edges[:-1], edges[1:]):
            inside = changes[(changes > start) & (changes <= stop)]
            if len(inside):
                delays.append(inside[0] - start)
    return np.array(delays)
