# ============================================================================
# model.py  phase-domain model of the synthesizer loop
# ============================================================================
"""Phase-domain model of the loop: detector, pump, filter, oscillator bands and divider.

Time is in seconds, frequency in hertz, phase of the oscillator in cycles. The
parameters are one JSON-able dict (see PARAMETERS), taken from the corner's
block benches or, for the logic bench, from the design values.
"""

import bisect
import json
import math
import random
import re
from pathlib import Path

import numpy as np

from . import mash

BANDS = 16          # oscillator bands
PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "nermash_pkg.sv"

# name: (kind, lower bound, upper bound); kind "value" is a positive float
PARAMETERS = {
    "corner":           ("text", None, None),
    "vdd":              ("value", 0.9, 1.5),
    "t_ref":            ("value", 1e-9, 100e-9),
    "icp_a":            ("codes", 10e-6, 2e-3),
    "bleed_fraction":   ("value", 0.0, 0.5),
    "reset_delay_s":    ("value", 0.0, 2e-9),
    "r1":               ("value", 100.0, 1e6),
    "c1":               ("value", 1e-13, 1e-9),
    "c2":               ("value", 1e-14, 1e-10),
    "r3":               ("value", 100.0, 1e6),
    "c3":               ("value", 1e-14, 1e-10),
    "c_varactor":       ("value", 0.0, 1e-10),
    "curves":           ("curves", 1e8, 1e11),
    "vcomp_high_v":     ("value", 0.1, 1.5),
    "vcomp_low_v":      ("value", 0.0, 1.5),
    "sampling_delay_s": ("value", 0.0, 100e-9),
    "osc_start_s":      ("value", 0.0, 10e-6),
    "bias_start_s":     ("value", 0.0, 10e-6),
    "divider_latency":  ("count", 0, 4),
}

# optional, with the value used when absent
OPTIONAL = {
    "force_divider_ohm": 150.0,
    "force_switch_ohm": 150.0,
    "plate_leak_a": 0.0,
    "plate_leak_s": 0.0,
    "source": "",
}

# pump in pulsed operation by code, optional, and when absent the DC pump without leak or offset
PULSED = {
    "icp_pulse_a":   (10e-6, 2e-3),
    "pump_leak_s":   (-1e-3, 1e-3),
    "pump_offset_a": (-1e-3, 1e-3),
}


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


# ============================================================================
# Parameters
# ============================================================================

def _number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or not low <= value <= high:
        raise ModelError(f"parameter {name} = {value!r} lies outside {low:g} to {high:g}")
    return value


def check_params(params):
    """A checked copy of params with every float a float; raises ModelError."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict")
    missing = sorted(set(PARAMETERS) - set(params))
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(PARAMETERS) - set(OPTIONAL) - set(PULSED))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")

    checked = dict(OPTIONAL)
    for name, (kind, low, high) in PARAMETERS.items():
        value = params[name]
        if kind == "text":
            if not isinstance(value, str) or not value:
                raise ModelError(f"parameter {name} must be a non-empty string")
            checked[name] = value
        elif kind == "value":
            checked[name] = _number(name, value, low, high)
        elif kind == "count":
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise ModelError(f"parameter {name} = {value!r} is not a whole number from {low} to {high}")
            checked[name] = value
        elif kind == "codes":
            if not isinstance(value, (list, tuple)) or len(value) != CODES:
                raise ModelError(f"parameter {name} must hold {CODES} currents")
            checked[name] = [_number(f"{name}[{code}]", item, low, high) for code, item in enumerate(value)]
        elif kind == "curves":
            checked[name] = _check_curves(value, low, high)
    for name in ("force_divider_ohm", "force_switch_ohm"):
        if name in params:
            checked[name] = _number(name, params[name], 1.0, 1e5)
    for name in ("plate_leak_a", "plate_leak_s"):
        if name in params:
            checked[name] = _number(name, params[name], -1e-4, 1e-4)
    if "source" in params:
        if not isinstance(params["source"], str):
            raise ModelError("parameter source must be a string")
        checked["source"] = params["source"]
    for name, (low, high) in PULSED.items():
        if name not in params:
            checked[name] = list(checked["icp_a"]) if name == "icp_pulse_a" else [0.0] * CODES
            continue
        value = params[name]
        if not isinstance(value, (list, tuple)) or len(value) != CODES:
            raise ModelError(f"parameter {name} must hold {CODES} values")
        checked[name] = [_number(f"{name}[{code}]", item, low, high) for code, item in enumerate(value)]

    if not checked["vcomp_low_v"] < checked["vcomp_high_v"] < checked["vdd"]:
        raise ModelError("vcomp thresholds must satisfy 0 < low < high < vdd")
    if checked["c_varactor"] > checked["c3"]:
        raise ModelError("c3 is the total on vtune and cannot be less than c_varactor")
    return checked


def _check_curves(curves, low, high):
    if not isinstance(curves, list) or len(curves) != BANDS:
        raise ModelError(f"parameter curves must be a list of {BANDS} bands")
    checked = []
    for band, curve in enumerate(curves):
        if not isinstance(curve, dict) or set(curve) != {"vtune", "frequency"}:
            raise ModelError(f"curve of band {band} must have exactly the keys vtune and frequency")
        vtune = [_number(f"curves[{band}].vtune", v, 0.0, 2.0) for v in _listed(curve["vtune"], band)]
        freq = [_number(f"curves[{band}].frequency", f, low, high) for f in _listed(curve["frequency"], band)]
        if len(vtune) != len(freq) or len(vtune) < 3:
            raise ModelError(f"curve of band {band} needs three or more (vtune, frequency) pairs")
        if any(b <= a for a, b in zip(vtune, vtune[1:])):
            raise ModelError(f"vtune of band {band} must increase strictly")
        if any(b <= a for a, b in zip(freq, freq[1:])):
            raise ModelError(f"frequency of band {band} must rise with vtune")
        checked.append({"vtune": vtune, "frequency": freq})
    return checked


def _listed(values, band):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"curve of band {band} must hold lists")
    return values


def load_params(path):
    """Checked parameters from a JSON file; raises ModelError on a missing or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameters in {path} are not JSON: {error}") from None
    return check_params(params)


def save_params(params, path):
    checked = check_params(params)
    Path(path).write_text(json.dumps(checked, indent=1) + "\n")
    return checked


def sampling_delay(t_ref, reset_delay, bleed_fraction):
    """Delay that stands in for the sampled detector in the continuous-time loop gain.

    The pump's charge comes once a reference period, which costs half a period
    as a hold, and it flows over a pulse of bleed_fraction * t_ref plus the reset
    delay, whose centre lies half that width after the reference edge.
    """
    return t_ref / 2 + (bleed_fraction * t_ref + reset_delay) / 2


# ============================================================================
# Tuning curve
# ============================================================================

class Curve:
    """A band's measured f(vtune): a natural cubic spline through the points, straight beyond its ends.

    The gain is the slope of a least-squares cubic over the same points, not
    of the spline. The plateaus that give the points scatter by a few hundred
    kilohertz, and the spline's slope would turn that into gain errors of
    20 MHz/V or more at the window ends.
    """

    def __init__(self, vtune, frequency):
        x = [float(v) for v in vtune]
        y = [float(f) for f in frequency]
        if len(x) < 3 or len(x) != len(y) or any(b <= a for a, b in zip(x, x[1:])):
            raise ModelError("a curve needs three or more points with vtune increasing")
        self.x, self.y = x, y
        self.m = self._second_derivatives(x, y)
        self.low_slope = self._spline_slope(x[0])
        self.high_slope = self._spline_slope(x[-1])
        self.fit = np.polyder(np.polyfit(x, y, min(3, len(x) - 1)))

    @staticmethod
    def _second_derivatives(x, y):
        # tridiagonal system of the natural spline, M0 = Mn = 0
        n = len(x)
        h = [x[k + 1] - x[k] for k in range(n - 1)]
        diagonal = [2 * (h[k - 1] + h[k]) for k in range(1, n - 1)]
        right = [6 * ((y[k + 1] - y[k]) / h[k] - (y[k] - y[k - 1]) / h[k - 1]) for k in range(1, n - 1)]
        for k in range(1, len(diagonal)):
            factor = h[k] / diagonal[k - 1]
            diagonal[k] -= factor * h[k]
            right[k] -= factor * right[k - 1]
        inner = [0.0] * len(diagonal)
        for k in reversed(range(len(diagonal))):
            upper = h[k + 1] * inner[k + 1] if k + 1 < len(diagonal) else 0.0
            inner[k] = (right[k] - upper) / diagonal[k]
        return [0.0] + inner + [0.0]

    def _segment(self, v):
        return min(max(bisect.bisect_right(self.x, v) - 1, 0), len(self.x) - 2)

    def __call__(self, v):
        x, y, m = self.x, self.y, self.m
        if v <= x[0]:
            return y[0] + self.low_slope * (v - x[0])
        if v >= x[-1]:
            return y[-1] + self.high_slope * (v - x[-1])
        k = self._segment(v)
        h = x[k + 1] - x[k]
        a, b = (x[k + 1] - v) / h, (v - x[k]) / h
        return a * y[k] + b * y[k + 1] + ((a ** 3 - a) * m[k] + (b ** 3 - b) * m[k + 1]) * h * h / 6

    def _spline_slope(self, v):
        x, y, m = self.x, self.y, self.m
        k = self._segment(v)
        h = x[k + 1] - x[k]
        a, b = (x[k + 1] - v) / h, (v - x[k]) / h
        return (y[k + 1] - y[k]) / h + ((1 - 3 * a * a) * m[k] + (3 * b * b - 1) * m[k + 1]) * h / 6

    def slope(self, v):
        """Gain df/dvtune in Hz/V, held at its end values outside the measured range."""
        return float(np.polyval(self.fit, min(max(v, self.x[0]), self.x[-1])))

    def residual(self):
        """Largest distance in hertz of a measured point from the least-squares cubic."""
        cubic = np.polyint(self.fit, k=0)
        offset = np.mean(np.array(self.y) - np.polyval(cubic, self.x))
        return float(np.max(np.abs(np.array(self.y) - np.polyval(cubic, self.x) - offset)))

    def vtune_for(self, frequency):
        """vtune that gives the frequency, extrapolated beyond the measured ends."""
        low, high = self.x[0] - 2.0, self.x[-1] + 2.0
        if not self(low) <= frequency <= self(high):
            raise ModelError(f"{frequency:.6g} Hz lies far outside the band")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self(middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def curves_of(params):
    return [Curve(curve["vtune"], curve["frequency"]) for curve in params["curves"]]


# ============================================================================
# Frequency domain
# ============================================================================

def filter_impedance(params, frequency, leak=0.0):
    """Transimpedance from pump current at cp_out to vtune, in ohms.

    Z = Zcp / (1 + s R3 C3), with Zcp = 1/(s C2) || 1/G || (R1 + 1/(s C1 + Gp)) || (R3 + 1/(s C3)),
    where G is the pump's leak at cp_out (zero for an ideal pump) and Gp the leak of C1's top plate.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2, r3, c3 = (params[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    plate = params.get("plate_leak_s", 0.0)
    admittance = s * c2 + leak + 1 / (r1 + 1 / (s * c1 + plate)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(params, frequency, icp, kvco, ratio, delay=None, leak=0.0):
    """Open-loop gain G = Icp Z Kvco e^(-s delay) / (s N), with Kvco in Hz/V.

    The detector gives Icp / (2 pi) per radian and the oscillator 2 pi Kvco / s
    radians per volt, so the two factors of 2 pi cancel.
    """
    if delay is None:
        delay = params["sampling_delay_s"]
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(params, frequency, leak) * kvco * np.exp(-s * delay) / (s * ratio)


def pump_gain(params, icp_code):
    """(pump current per unit of detector pulse, leak at cp_out) of a code, as the loop sees them in lock."""
    return params["icp_pulse_a"][icp_code], params["pump_leak_s"][icp_code]


def crossover(params, icp, kvco, ratio, delay=None, leak=0.0):
    """(unity-gain frequency, phase margin in degrees) of the open loop.

    |G| falls monotonically for this filter, so the crossing is found by
    bisection on a logarithmic scale.
    """
    if not (icp > 0 and kvco > 0 and ratio > 0):
        raise ModelError("pump current, oscillator gain and ratio must be positive")

    def magnitude(f):
        return abs(open_loop(params, f, icp, kvco, ratio, delay, leak))

    low, high = 1e3, 1e9
    if not magnitude(low) > 1 > magnitude(high):
        raise ModelError("the open loop does not cross unity between 1 kHz and 1 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    f_c = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(params, f_c, icp, kvco, ratio, delay, leak)))
    return f_c, margin


def bandwidth_3db(params, icp, kvco, ratio, delay=None, leak=0.0):
    """Closed-loop -3 dB frequency of G / (1 + G), the first fall below 1/sqrt(2) above the peak."""
    grid = np.logspace(3, 9, 6001)
    gain = open_loop(params, grid, icp, kvco, ratio, delay, leak)
    response = np.abs(gain / (1 + gain))
    peak = int(np.argmax(response))
    below = np.flatnonzero(response[peak:] < 1 / math.sqrt(2))
    if len(below) == 0:
        raise ModelError("the closed loop stays above -3 dB up to 1 GHz")
    k = peak + int(below[0])
    # interpolate in log frequency and dB
    level = 20 * math.log10(1 / math.sqrt(2))
    d0, d1 = 20 * math.log10(response[k - 1]), 20 * math.log10(response[k])
    fraction = (level - d0) / (d1 - d0)
    return float(10 ** (math.log10(grid[k - 1]) + fraction * (math.log10(grid[k]) - math.log10(grid[k - 1]))))


def loop_point(params, band, vtune, icp_code, ratio, curves=None):
    """Crossover, margin and -3 dB bandwidth at one lock point of one band."""
    curve = (curves or curves_of(params))[band]
    kvco = curve.slope(vtune)
    icp, leak = pump_gain(params, icp_code)
    f_c, margin = crossover(params, icp, kvco, ratio, leak=leak)
    return {"band": band, "vtune": vtune, "icp_code": icp_code, "ratio": ratio, "kvco": kvco,
            "bw_hz": f_c, "pm_deg": margin, "bw3db_hz": bandwidth_3db(params, icp, kvco, ratio, leak=leak)}


def extremes(points, key):
    """(least, greatest) of the points by key; ties keep the first met."""
    if not points:
        raise ModelError("no loop points to pick from")
    least = greatest = points[0]
    for point in points[1:]:
        if point[key] < least[key]:
            least = point
        if point[key] > greatest[key]:
            greatest = point
    return least, greatest


# ============================================================================
# Loop filter in the time domain
# ============================================================================

class Filter:
    """Exact propagation of the filter nodes (cp_out, C1's top plate, vtune) over a constant input.

    With C the node capacitances and G the conductances, C dx/dt = -G x + u.
    In y = C^(1/2) x the matrix S = -C^(-1/2) G C^(-1/2) is symmetric, so
    S = Q diag(lambda) Q^T, and over a step h with constant u
        y(h) = Q [e^(lambda h) Q^T y0 + h phi(lambda h) Q^T C^(-1/2) u],
    phi(z) = (e^z - 1) / z. While force is high, C1's top plate is held to
    vdd / 2 through force_divider_ohm and joined to cp_out through
    force_switch_ohm. A leak G at cp_out (the pump's steered nodes) adds G to
    cp_out's own conductance, and the caller's current carries its source.
    The plate's own leak, plate_leak_a - plate_leak_s v, is always there.
    """

    def __init__(self, params):
        self.vdd = params["vdd"]
        caps = np.array([params["c2"], params["c1"], params["c3"]])
        self.root = np.sqrt(caps)
        self.modes = {}
        self.terms = {}
        self.g1 = 1 / params["r1"]
        self.g3 = 1 / params["r3"]
        self.g_switch = 1 / params["force_switch_ohm"]
        self.g_divider = 1 / params["force_divider_ohm"]
        self.plate_a = params.get("plate_leak_a", 0.0)
        self.plate_s = params.get("plate_leak_s", 0.0)

    def _modes(self, force, leak):
        key = (force, leak)
        if key not in self.modes:
            g1 = self.g1 + (self.g_switch if force else 0.0)
            g = np.array([[g1 + self.g3 + leak, -g1, -self.g3],
                          [-g1, g1 + self.plate_s, 0.0],
                          [-self.g3, 0.0, self.g3]])
            if force:
                g[1, 1] += self.g_divider
            s = -g / np.outer(self.root, self.root)
            lam, q = np.linalg.eigh(s)
            lam[np.abs(lam) < 1e-9 * np.max(np.abs(lam))] = 0.0
            self.modes[key] = (lam, q)
        return self.modes[key]

    def _terms(self, force, leak):
        """Per mode k: lambda_k, the rows of Q^T C^(1/2) and Q^T C^(-1/2) u's two inputs, and C^(-1/2) Q."""
        key = (force, leak)
        if key not in self.terms:
            lam, q = self._modes(force, leak)
            root = self.root
            into = [[float(q[j, k] * root[j]) for j in range(3)] for k in range(3)]
            inputs = [(float(q[0, k] / root[0]), float(q[1, k] / root[1])) for k in range(3)]
            out = [[float(q[i, k] / root[i]) for k in range(3)] for i in range(3)]
            self.terms[key] = ([float(value) for value in lam], into, inputs, out)
        return self.terms[key]

    def step(self, state, h, current, force, leak=0.0):
        # The same propagation as above, written out for three nodes in floats: numpy's call overhead on
        # 3-vectors was most of the model's run time.
        lam, into, inputs, out = self._terms(force, leak)
        s0, s1, s2 = float(state[0]), float(state[1]), float(state[2])
        u0 = float(current)
        u1 = self.plate_a + (self.g_divider * self.vdd / 2 if force else 0.0)
        w = []
        for k in range(3):
            z = lam[k] * h
            phi = 1.0 if z == 0.0 else math.expm1(z) / z
            row = into[k]
            source = inputs[k]
            w.append(math.exp(z) * (row[0] * s0 + row[1] * s1 + row[2] * s2) + h * phi * (source[0] * u0 + source[1] * u1))
        return np.array([out[i][0] * w[0] + out[i][1] * w[1] + out[i][2] * w[2] for i in range(3)])


# ============================================================================
# Plant
# ============================================================================

MAX_STEP = 2e-9
WARM_UP = 64
SETTLE_CYCLES = 256
SPUR_CYCLES = 4096
OVERSAMPLE = 8
EDGE_TOLERANCE = 1e-15


class Plant:
    """The analog loop without logic or modulator, stepped from event to event.

    Controls, set between calls: en, band, icp_code, bleed, force, closed and
    ref_running. Readable: time, vtune, frequency, and hi and lo as vcomp
    sampled them at the last reference edge. frequency is the instantaneous
    value and carries the pump's ripple (tens of ppm at a reference edge), so
    cycle_frequency, the mean over the last divider period, is the one to hold
    against a ppm tolerance. cycles counts the oscillator's cycles from the
    start, and divider_phase those since the last divider edge. A bench may
    write divider_phase to place the next edge.

    Detector: a reference edge sets UP and a divider edge sets DN, and once both
    are set they clear reset_delay_s later. Edges that arrive during the reset
    are lost, as in the flip-flop detector. closed = False holds it in reset.
    Pump into cp_out: Ip (UP - DN) - bleed_fraction Icp with the bleed on, and
    I0 - G v(cp_out) while the detector runs. Icp is the DC current by code,
    Ip the charge per second of pulse (icp_pulse_a), and G and I0 the pump's
    leak and offset in pulsed operation (pump_leak_s, pump_offset_a). G comes
    from the steered nodes, which move between cp_out and the dummy node at
    every detector event and carry a charge C (v_dummy - v(cp_out)) each
    period. The sources are off while force is high, and a source stops at
    its rail.
    Oscillator: f(vtune) of the band's curve, running osc_start_s after the
    bias, which is valid bias_start_s after en rises. The divider's edge ends
    `modulus` oscillator cycles from its last edge.
    """

    def __init__(self, params, seed=1):
        self.params = check_params(params)
        p = self.params
        self.t_ref = p["t_ref"]
        self.vdd = p["vdd"]
        self.curves = curves_of(p)
        self.filter = Filter(p)
        self.random = random.Random(seed)

        # controls
        self.en = False
        self.band = 0
        self.icp_code = 3
        self.bleed = False
        self.force = False
        self.closed = False
        self.ref_running = True

        # state
        self.time = 0.0
        self.state = np.zeros(3)
        self.up = self.dn = False
        self.reset_end = None
        self.hi = self.lo = False
        self.next_ref = 0
        self.enabled_at = None
        self.divider_phase = 0.0
        self.last_edge = None
        self.cycle_frequency = 0.0
        self.cycles = 0.0
        self._reference_was_running = True
        self._oscillating = False

    # ---- readable state ----
    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def frequency(self):
        return self.curves[self.band](self.vtune) if self._oscillator_on(self.time) else 0.0

    def preset(self, vtune):
        """Every filter node at vtune and C1's plate where its leak holds it, as after a long settling there."""
        self.state = np.array([float(vtune), plate_voltage(self.params, vtune), float(vtune)])

    # ---- controls and event times ----
    def _bias_at(self):
        return None if self.enabled_at is None else self.enabled_at + self.params["bias_start_s"]

    def _oscillator_at(self):
        bias = self._bias_at()
        return None if bias is None else bias + self.params["osc_start_s"]

    def _bias_on(self, t):
        bias = self._bias_at()
        return bias is not None and t >= bias - EDGE_TOLERANCE

    def _oscillator_on(self, t):
        start = self._oscillator_at()
        return start is not None and t >= start - EDGE_TOLERANCE

    def _take_controls(self):
        if not 0 <= self.band < BANDS:
            raise ModelError(f"band {self.band!r} is outside 0 to {BANDS - 1}")
        if not 0 <= self.icp_code < CODES:
            raise ModelError(f"pump code {self.icp_code!r} is outside 0 to {CODES - 1}")
        if self.en and self.enabled_at is None:
            self.enabled_at = self.time
        elif not self.en:
            self.enabled_at = None
            self._oscillating = False
            self.divider_phase = 0.0
            self.last_edge = None
            self.cycle_frequency = 0.0
        if not self.closed:
            self.up = self.dn = False
            self.reset_end = None
        if self.ref_running and not self._reference_was_running:
            self.next_ref = math.floor(self.time / self.t_ref + 1e-9) + 1
        self._reference_was_running = self.ref_running

    def _pumping(self):
        return self.closed and not self.force and self._bias_on(self.time)

    def _leak(self):
        return self.params["pump_leak_s"][self.icp_code] if self._pumping() else 0.0

    def _current(self):
        """Source current into cp_out; the leak's own term -G v(cp_out) is left to the filter."""
        if self.force or not self._bias_on(self.time):
            return 0.0
        code = self.icp_code
        current = self.params["icp_pulse_a"][code] * (int(self.up) - int(self.dn))
        if self.bleed:
            current -= self.params["bleed_fraction"] * self.params["icp_a"][code]
        if self._pumping():
            current += self.params["pump_offset_a"][code]
        net = current - self._leak() * self.state[0]
        if (net > 0 and self.state[0] >= self.vdd) or (net < 0 and self.state[0] <= 0.0):
            return 0.0
        return current

    def _detector_edge(self, which):
        if not (self.closed and self._bias_on(self.time)) or self.reset_end is not None:
            return
        if which == "ref":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self.reset_end = self.time + self.params["reset_delay_s"]

    # ---- integration ----
    def _propagate(self, h, current):
        state = self.filter.step(self.state, h, current, self.force, self._leak())
        vdd = self.vdd
        return np.array([min(max(float(value), 0.0), vdd) for value in state])

    def _phase(self, curve, h, current):
        """Oscillator cycles over h by Simpson's rule, and the state at h."""
        middle = self._propagate(h / 2, current)
        end = self._propagate(h, current)
        cycles = h * (curve(self.state[2]) + 4 * curve(middle[2]) + curve(end[2])) / 6
        return cycles, end

    def _integrate(self, t_next, modulus):
        """Move to t_next, or to the divider edge before it; return the edge time or None."""
        h = t_next - self.time
        current = self._current()
        if not self._oscillator_on(self.time):
            if h > 0:
                self.state = self._propagate(h, current)
            self.time = t_next
            return None
        if not self._oscillating:
            # the divider's count at start-up is arbitrary
            self._oscillating = True
            self.divider_phase = self.random.uniform(0.0, modulus)

        need = modulus - self.divider_phase
        if need <= 0:
            return self.time
        curve = self.curves[self.band]
        cycles, end = self._phase(curve, h, current) if h > 0 else (0.0, self.state)
        if cycles < need:
            self.divider_phase += cycles
            self.cycles += cycles
            self.state = end
            self.time = t_next
            return None

        # Newton on the phase from the segment's start
        tau = min(h, need / curve(self.state[2]))
        for _ in range(6):
            cycles, end = self._phase(curve, tau, current)
            correction = (cycles - need) / curve(end[2])
            tau = min(max(tau - correction, 0.0), h)
            if abs(correction) < 1e-16:
                break
        self.state = self._propagate(tau, current)
        self.time += tau
        self.cycles += need
        return self.time

    def advance(self, t_end, modulus):
        """Integrate to t_end or to the divider's next edge, whichever is first.

        Reference edges up to and including t_end are taken. Returns the divider
        edge's time, or None when none came before t_end.
        """
        if not t_end >= self.time - EDGE_TOLERANCE:
            raise ModelError(f"advance to {t_end!r} s lies before the plant's time {self.time!r} s")
        if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or not 1 <= modulus <= 63:
            raise ModelError(f"modulus {modulus!r} is not a divider ratio")
        self._take_controls()

        while True:
            events = [t_end, self.time + MAX_STEP]
            reference = self.next_ref * self.t_ref if self.ref_running else math.inf
            events.append(reference)
            for moment in (self.reset_end, self._bias_at(), self._oscillator_at()):
                if moment is not None and moment > self.time + EDGE_TOLERANCE:
                    events.append(moment)
            t_next = max(min(events), self.time)

            edge = self._integrate(t_next, modulus)
            if edge is not None:
                self.divider_phase = 0.0
                if self.last_edge is not None and edge > self.last_edge:
                    self.cycle_frequency = modulus / (edge - self.last_edge)
                self.last_edge = edge
                if self.reset_end is not None and self.reset_end <= self.time + EDGE_TOLERANCE:
                    self.up = self.dn = False
                    self.reset_end = None
                self._detector_edge("div")
                return edge

            if self.reset_end is not None and self.reset_end <= self.time + EDGE_TOLERANCE:
                self.up = self.dn = False
                self.reset_end = None
            if self.ref_running and reference <= self.time + EDGE_TOLERANCE:
                self._sample_vcomp()
                self._detector_edge("ref")
                self.next_ref += 1
            if self.time >= t_end - EDGE_TOLERANCE:
                self.time = max(self.time, t_end)
                return None

    def _sample_vcomp(self):
        if self.en and self._bias_on(self.time):
            self.hi = self.vtune > self.params["vcomp_high_v"]
            self.lo = self.vtune < self.params["vcomp_low_v"]
        else:
            self.hi = self.lo = False


# ============================================================================
# Runs of the model
# ============================================================================

def lock_time(times, frequency, target, tolerance=10e-6):
    """First time after which every sample stays within tolerance of target.

    Raises ModelError when the last sample is still outside, because the run
    then shows no lock at all.
    """
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if times.ndim != 1 or times.shape != frequency.shape or len(times) < 2:
        raise ModelError("lock time needs equally long time and frequency lists of two or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequency))) or np.any(np.diff(times) <= 0):
        raise ModelError("lock time needs finite samples at increasing times")
    if not target > 0:
        raise ModelError("target frequency must be positive")
    outside = np.abs(frequency / target - 1) > tolerance
    if outside[-1]:
        raise ModelError("the run ends outside the lock tolerance")
    if not outside.any():
        return float(times[0])
    return float(times[np.flatnonzero(outside)[-1] + 1])


def settled_vtune(params, band, ratio):
    return curves_of(params)[band].vtune_for(ratio / params["t_ref"])


def plate_voltage(params, vtune):
    """C1's top plate in lock, where its leak flows out through R1 to cp_out at vtune."""
    r1 = params["r1"]
    return (vtune + r1 * params.get("plate_leak_a", 0.0)) / (1 + r1 * params.get("plate_leak_s", 0.0))


def plate_current(params, vtune):
    """The plate's leak in lock."""
    return params.get("plate_leak_a", 0.0) - params.get("plate_leak_s", 0.0) * plate_voltage(params, vtune)


def lock_offset(params, icp_code, vtune, bleed=True):
    """Divider lag behind the reference at which the pump's net charge per period is zero.

    Ip lag = bleed_fraction Icp T - (I0 - G vtune + Ip0) T, since cp_out sits at vtune in lock and the
    plate's leak Ip0 reaches cp_out through R1.
    """
    t_ref = params["t_ref"]
    rest = (params["pump_offset_a"][icp_code] - params["pump_leak_s"][icp_code] * vtune
            + plate_current(params, vtune)) * t_ref
    charge = (params["bleed_fraction"] * params["icp_a"][icp_code] * t_ref if bleed else 0.0) - rest
    return charge / params["icp_pulse_a"][icp_code]


def split_ratio(ratio):
    """(n_int, frac) of the 24-bit word nearest to ratio, and the ratio that word gives."""
    n_int = int(math.floor(ratio))
    frac = int(round((ratio - n_int) * mash.MODULUS))
    if frac == mash.MODULUS:
        n_int, frac = n_int + 1, 0
    return n_int, frac, n_int + frac / mash.MODULUS


def modulus_sequence(params, n_int, frac, cycles, dither=False):
    """Moduli of `cycles` divider periods after the modulator has run WARM_UP edges.

    Entry k is the period that ends at divider edge k. The period after edge k
    counts the p made divider_latency edges earlier.
    """
    modulator = mash.Mash111()
    for _ in range(WARM_UP):
        modulator.clock(frac, dither, n_int)
    latency = params["divider_latency"]
    made = [16 + modulator.p] * (latency + 1)
    moduli = []
    for _ in range(cycles):
        moduli.append(made[-1 - latency])
        made.append(16 + modulator.clock(frac, dither, n_int))
    return np.array(moduli)


def locked_run(params, band, icp_code, ratio, cycles, bleed=True, dither=False, step_s=0.0, step_at=None, seed=1):
    """The loop started in lock with the modulator running, one divider edge a reference cycle.

    The filter starts at the band's lock vtune and the first divider edge at
    the bleed offset, less the mean of the quantization phase. With step_at,
    the edge after divider edge step_at comes step_s late. Returns a dict with
    the divider edges, their moduli, the exact ratio, the quantization phase,
    and the oscillator's total cycles sampled OVERSAMPLE times a reference period.
    """
    params = check_params(params)
    t_ref = params["t_ref"]
    n_int, frac, exact = split_ratio(ratio)
    moduli = modulus_sequence(params, n_int, frac, cycles, dither)
    quantization = np.concatenate([[0.0], np.cumsum(moduli[1:] - exact)]) * t_ref / exact

    vtune = settled_vtune(params, band, exact)
    offset = lock_offset(params, icp_code, vtune, bleed)
    first = t_ref + offset - np.mean(quantization)
    params = dict(params, bias_start_s=0.0, osc_start_s=0.0)
    plant = Plant(params, seed=seed)
    plant.en, plant.band, plant.icp_code, plant.bleed, plant.closed = True, band, icp_code, bleed, True
    plant.preset(vtune)
    plant.next_ref = 1
    plant._oscillating = True
    plant.divider_phase = moduli[0] - first * exact / t_ref

    # phase samples at OVERSAMPLE points a reference period, so that lines near f_ref do not alias
    edges, samples = [], []
    grid = 1
    while len(edges) < cycles:
        instant = grid * t_ref / OVERSAMPLE
        edge = plant.advance(instant, int(moduli[len(edges)]))
        if edge is None:
            samples.append((plant.time, plant.cycles))
            grid += 1
            continue
        edges.append(edge)
        if step_at is not None and len(edges) == step_at:
            plant.divider_phase = -step_s * plant.cycle_frequency

    edges = np.array(edges)
    reference = t_ref * np.arange(1, cycles + 1)
    if np.any(np.abs(edges - reference - offset) > t_ref / 2):
        raise ModelError("the loop slipped a cycle")
    samples = np.array(samples)
    return {"edges": edges, "reference": reference, "moduli": moduli, "ratio": exact, "offset": offset,
            "quantization": quantization, "times": samples[:, 0], "cycles": samples[:, 1]}


def step_response(params, band, icp_code, ratio, step_s, length_s, bleed=True, seed=1):
    """(reference edge times, phase error) of the locked loop after a phase step.

    The loop runs in lock with the modulator for SETTLE_CYCLES, and then the
    divider's next edge is delayed by step_s. The error is divider edge minus
    reference edge once a reference cycle from that edge on, with the
    modulator's own quantization phase removed and the settled offset of the
    last 32 cycles subtracted. Times count from the reference edge of the step.
    """
    cycles = int(round(length_s / params["t_ref"]))
    if cycles < 64:
        raise ModelError("a step response needs 64 or more reference cycles")
    run = locked_run(params, band, icp_code, ratio, SETTLE_CYCLES + cycles, bleed=bleed, step_s=step_s,
                     step_at=SETTLE_CYCLES, seed=seed)
    cleaned = (run["edges"] - run["reference"] - run["quantization"])[SETTLE_CYCLES:]
    times = run["reference"][SETTLE_CYCLES:]
    return times - times[0], cleaned - np.mean(cleaned[-32:])


# ============================================================================
# Spurs
# ============================================================================

def phase_spectrum(phase, rate):
    """(frequency, single-sideband level in dBc) of a sampled phase in radians.

    A phase A sin(2 pi f t) puts a line of (A / 2)^2 beside the carrier at f.
    The trend is removed, a Hann window is applied, and each bin's amplitude is
    corrected by the window's coherent gain of 1/2.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 64 or not np.all(np.isfinite(phase)):
        raise ModelError("a phase spectrum needs 64 or more finite samples")
    index = np.arange(len(phase))
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(len(phase))
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(len(phase), 1 / rate)
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(amplitude / 2)


def worst_spur(frequency, level, low):
    """(level, frequency) of the highest local peak above `low` hertz."""
    frequency = np.asarray(frequency)
    level = np.asarray(level)
    inner = np.arange(1, len(level) - 1)
    peaks = inner[(level[inner] >= level[inner - 1]) & (level[inner] >= level[inner + 1]) & (frequency[inner] > low)]
    if len(peaks) == 0:
        raise ModelError("the spectrum has no peak above the lowest offset")
    best = peaks[np.argmax(level[peaks])]
    return float(level[best]), float(frequency[best])


def output_phase(times, cycles):
    """Oscillator phase in radians about its mean frequency."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if times.shape != cycles.shape or len(times) < 64:
        raise ModelError("too few phase samples for a spectrum")
    slope, intercept = np.polyfit(times - times[0], cycles, 1)
    return 2 * np.pi * (cycles - (slope * (times - times[0]) + intercept))


def fractional_spur(params, band, icp_code, ratio, cycles=SPUR_CYCLES, dither=False):
    """Worst spur of the output phase over a locked run, (dBc, offset in Hz)."""
    run = locked_run(params, band, icp_code, ratio, SETTLE_CYCLES + cycles, dither=dither)
    keep = run["times"] > SETTLE_CYCLES * params["t_ref"]
    phase = output_phase(run["times"][keep], run["cycles"][keep])
    frequency, level = phase_spectrum(phase, OVERSAMPLE / params["t_ref"])
    inside = frequency < 0.5 / params["t_ref"]
    return worst_spur(frequency[inside], level[inside], low=4 / (cycles * params["t_ref"]))


# ============================================================================
# Pump table
# ============================================================================

CONSTANT = re.compile(r"^\s*localparam\s+int\s+(?P<name>\w+)\s*=\s*(?P<value>\d+)\s*;", re.M)
TABLE_LINE = re.compile(r"^\s*localparam\s+logic\s*\[\s*(?P<high>[^:\]]*?)\s*:\s*0\s*\]\s*ICP_TABLE_RESET\s*=\s*"
                        r"\{(?P<codes>[^}]*)\}\s*;")
WIDTH = re.compile(r"^ICP_ENTRIES\s*\*\s*ICP_CODE_BITS\s*-\s*1$")
FIELD = re.compile(r"^(?P<size>\d+)'d(?P<code>\d+)$")
TABLE_CONSTANTS = ("ICP_ENTRIES", "ICP_CODE_BITS", "RATIO_FRAC_BITS", "ICP_INDEX_BASE", "ICP_INDEX_STEP")


def _package_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the pump table from {path}: {error}") from None


def _table_constants(text, name):
    constants = {}
    for found in CONSTANT.finditer(text):
        if found["name"] in constants:
            raise ModelError(f"{name} sets {found['name']} twice")
        constants[found["name"]] = int(found["value"])
    for constant in TABLE_CONSTANTS:
        if constant not in constants:
            raise ModelError(f"{name} does not set {constant}")
    for constant in ("ICP_ENTRIES", "ICP_CODE_BITS", "ICP_INDEX_STEP"):
        if constants[constant] <= 0:
            raise ModelError(f"{constant} must be positive in {name}")
    return {constant: constants[constant] for constant in TABLE_CONSTANTS}


def package_constants(path):
    """Table size, code width and index constants of the package file, by their SystemVerilog names."""
    return _table_constants(_package_text(path), Path(path).name)


def read_table(path):
    """Pump codes by entry (entry 0 first), the code width and the index constants from the package file.

    The table line holds ICP_ENTRIES fields of N'dK, N being ICP_CODE_BITS, with
    the last entry leftmost. Raises ModelError on a missing file, constant or
    table line, a second table line, a width other than ICP_ENTRIES *
    ICP_CODE_BITS, a wrong field count, or a field of another size or out of range.
    """
    path = Path(path)
    text = _package_text(path)
    constants = _table_constants(text, path.name)
    entries, bits = constants["ICP_ENTRIES"], constants["ICP_CODE_BITS"]

    lines = [line for line in text.splitlines() if "ICP_TABLE_RESET" in line and not line.lstrip().startswith("//")]
    if len(lines) != 1:
        raise ModelError(f"{path.name} has {len(lines)} lines that set ICP_TABLE_RESET, expected one")
    match = TABLE_LINE.match(lines[0])
    high = match["high"] if match else ""
    if not (WIDTH.match(high) or (high.isdigit() and int(high) == entries * bits - 1)):
        raise ModelError(f"the ICP_TABLE_RESET line of {path.name} is not a {entries * bits}-bit concatenation: "
                         f"{lines[0]!r}")

    fields = [field.strip() for field in match["codes"].split(",")]
    found = [FIELD.match(field) for field in fields]
    if len(fields) != entries or not all(field and int(field["size"]) == bits and int(field["code"]) < 2 ** bits
                                         for field in found):
        raise ModelError(f"ICP_TABLE_RESET must hold {entries} fields of {bits}'d0 to {bits}'d{2 ** bits - 1}, "
                         f"found {fields}")
    codes = [int(field["code"]) for field in reversed(found)]
    return {"codes": codes, "code_bits": bits, "base": constants["ICP_INDEX_BASE"],
            "step": constants["ICP_INDEX_STEP"], "frac_bits": constants["RATIO_FRAC_BITS"]}


def table_index(table, n_int, frac):
    """Entry of the table for a ratio word, as icp_index in the package computes it.

    The entry is clamp(floor((N - base) / step), 0, entries - 1).
    """
    word = (n_int << table["frac_bits"]) + frac
    difference = word - table["base"]
    return 0 if difference < 0 else min(difference // table["step"], len(table["codes"]) - 1)


def table_code(ratio, table=None):
    """Pump code that the logic writes for a ratio, from the given table or the package's reset codes."""
    table = read_table(PACKAGE) if table is None else table
    n_int, frac, _ = split_ratio(ratio)
    return table["codes"][table_index(table, n_int, frac)]


def icp_code_for(ratio, package=PACKAGE):
    """Reset code of the pump table that the logic writes for a ratio."""
    return table_code(ratio, read_table(package))


# pump codes and table entries as the package sets them
_PACKAGE_CONSTANTS = package_constants(PACKAGE)
CODES = 2 ** _PACKAGE_CONSTANTS["ICP_CODE_BITS"]
TABLE_ENTRIES = _PACKAGE_CONSTANTS["ICP_ENTRIES"]
