# ============================================================================
# blocks.py  block simulations that set the model's parameters
# ============================================================================
"""Pump, detector, filter, comparator, bias and oscillator measured at one corner.

Every figure comes from a simulation of this run through the corner's header
and netlist. measure(env, folder) returns (figures, parts): figures are printed
by the model bench, parts are the model's parameters that the blocks give.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from nermash import bench, tuning  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23

# ---- pump ----
CODES       = range(8)
PUMP_POINTS = [0.35, 0.6, 0.85]
PUMP_STATES = ("up", "dn", "bleed", "idle")
MID         = 0.6

# ---- pump in pulsed operation ----
PULSE_CODES  = (0, 7)
PULSE_LAGS   = (0.8e-9, 1.6e-9)   # divider behind the reference, about the lock offset of T_REF / 8
PULSE_HOLDS  = (0.45, 0.75)       # cp_out, inside vcomp's window
PULSE_FROM   = 3                  # whole periods integrated, after the mirrors settle
PULSE_TO     = 5                  # two more move the gain by 0.07 % and the offset by 0.4 %

# ---- detector ----
T_REF       = 8e-9
T_EDGE      = 50e-12
R_SOURCE    = 200
DIV_LATE    = 1e-9
T_CLOCK     = 4e-9
PULSES      = (2,)         # pulses 2 and 3 agree within 0.2 ps at tt and fast

# ---- filter, AC points ----
F_LOW       = 1e3
F_HIGH      = 1e7
F_OUTPUT    = 1e6
LEAK_POINTS = (0.45, 0.75)  # plate leak, every node held at each, V

# ---- comparator and bias ----
T_BIAS      = 0.5e-6
T_RAMP      = 0.25e-6
LOW_SHARE   = 0.29         # thresholds by design, as shares of vdd
HIGH_SHARE  = 0.71
RAMP_SPAN   = 0.08         # each ramp runs this far either side of its design threshold
R_VTUNE     = 20e3
C_VTUNE     = 0.5e-12
BIAS_SHARE  = 0.9
EN_RISE     = 1e-9

# ---- runs ----
# The tuning run, the longest block run, goes through the bands in two decks side by side, and the pulsed pump
# in one deck for each code, so that the longest run of measure is about half as long. Every ngspice process
# still waits for a free core of the machine (nermash/bench.py), so five at a time start no more simulators
# than there are cores.
RUNS_AT_ONCE  = 5          # ngspice processes of measure at a time, one thread each
TUNING_HALVES = vco.HALVES     # the vco bench's own split of the band run

# ---- oscillator start ----
TANK_L      = 1.2e-9       # coil_pi, both halves in series
START_BAND  = 8
START_VTUNE = 0.6
START_KICK  = 0.1e-9
START_STOP  = 20e-9


# The pulsed and detector decks hold the flops' ladder (bench.FLOPS). Their 20 ps step stays, because at
# 50 ps the reset pulses widen by 30 ps and the charges move by up to 4 %.


class BlockError(RuntimeError):
    """A block simulation failed or gave no usable figure."""


# ============================================================================
# Simulation
# ============================================================================

def simulate(folder, name, text):
    """Run one deck in folder; return (log, processor seconds of its own ngspice process)."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    code, log, seconds = bench.ngspice(folder, path.name)
    (Path(folder) / f"{name}.log").write_text(log)
    if code != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", log):
        raise BlockError(f"ngspice failed on {name}; see {name}.log")
    return log, seconds


def side_by_side(folder, decks):
    """{name: (log, processor seconds)} of independent decks, RUNS_AT_ONCE at a time.

    Every deck runs to its end; then each failure is named in one BlockError.
    """
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except BlockError as error:
            failures.append(str(error))
    if failures:
        raise BlockError("; ".join(failures))
    return results


def measured(log, names):
    """Values that meas printed, each one required."""
    found = {}
    for name in names:
        if re.search(rf"(?im)^\s*{name}\b.*failed", log):
            raise BlockError(f"measure {name} found no event")
        match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise BlockError(f"measure {name} printed no value")
        found[name] = float(match.group(1))
    return found


def read_table(path, columns):
    """wrdata output with one header line of names; rows with a repeated scale value are dropped."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise BlockError(f"{path.name} has shape {data.shape}, expected {columns} columns")
    keep = np.concatenate(([True], np.diff(data[:, 0]) != 0))
    return data[keep]


def head(title, env, stdcells=False):
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    return lines + ["", "vvdd vdd 0 {vdd}", "vone one_src 0 {vdd}", "rone one_src one 1k",
                    "vzero zero_src 0 0", "rzero zero_src zero 1k", ""]


def control(analysis, tail, ladder=None):
    rung = [ladder.rungs[0]] if ladder else []
    return [".options method=trap", *rung, ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", analysis, *tail, "quit", ".endc", ".end"]


def code_bits(code):
    return " ".join("one" if (code >> bit) & 1 else "zero" for bit in range(3))


def clock(name, delay):
    """A bench pulse through a source resistor into a kit buffer."""
    return [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {T_EDGE:.2e} {T_EDGE:.2e} "
            f"{T_REF / 2 - T_EDGE:.4e} {T_REF:.4e})",
            f"r{name} {name}_src {name}_in {R_SOURCE}",
            f"x{name}_buf {name} {name}_in vdd 0 sg13g2_buf_4"]


# ============================================================================
# Pump currents
# ============================================================================

SWITCHES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "bleed": (0, 1, 0, 1), "idle": (0, 1, 0, 1)}
PUMP_INPUTS = ("up", "upb", "dn", "dnb", "icp0", "icp1", "icp2", "bleed_en", "force")


def pump_states():
    return [(code, state) for code in CODES for state in PUMP_STATES]


def pump_deck(env, folder):
    """One pump, its inputs set by alter for each code and switch state, and cp_out swept each time.

    Swept this way the pump takes a tenth of the time of 32 copies in one deck, which spend most of
    theirs finding a common operating point.
    """
    lines = head("pump currents by code", env)
    lines += [f"v_{name} {name} 0 0" for name in PUMP_INPUTS]
    lines += ["vhold hold 0 dc 0.6",
              "xref vdd 0 one icp_ref pump_ref",
              "xcp vdd 0 up upb dn dnb icp0 icp1 icp2 bleed_en force icp_ref cp_out cp",
              "vout cp_out hold 0"]
    step = PUMP_POINTS[1] - PUMP_POINTS[0]
    runs = []
    for code, state in pump_states():
        levels = SWITCHES[state] + tuple((code >> bit) & 1 for bit in range(3)) + (int(state == "bleed"), 0)
        runs += [f"alter v_{name} dc = {level * env['vdd']:.4f}" for name, level in zip(PUMP_INPUTS, levels)]
        runs += [f"dc vhold {PUMP_POINTS[0]} {PUMP_POINTS[-1] + step / 2:.3f} {step:.3f}",
                 f"wrdata {folder / f'pump_dc_{state}{code}.txt'} i(vout)"]
    lines += control("\n".join(runs), [])
    return "\n".join(lines) + "\n"


def pump_table(folder):
    """The DC sweeps of every code and state as one table: cp_out, then a column per state in deck order."""
    columns = [read_table(Path(folder) / f"pump_dc_{state}{code}.txt", 2) for code, state in pump_states()]
    points = columns[0][:, 0]
    for column in columns[1:]:
        if column.shape != columns[0].shape or not np.array_equal(column[:, 0], points):
            raise BlockError("the pump sweeps do not share their cp_out points")
    return np.column_stack([points] + [column[:, 1] for column in columns])


def pump_currents(table):
    """UP, DN and bleed in amperes, [code][point], from the DC table; current out of the pump is positive."""
    columns = {f"{state}{code}": 1 + index for index, (code, state) in enumerate(pump_states())}
    points = table[:, 0]
    if len(points) != len(PUMP_POINTS) or not np.allclose(points, PUMP_POINTS, atol=1e-6):
        raise BlockError(f"pump sweep has points {points}, expected {PUMP_POINTS}")
    up = np.array([table[:, columns[f"up{code}"]] for code in CODES])
    dn = -np.array([table[:, columns[f"dn{code}"]] for code in CODES])
    bleed = -np.array([table[:, columns[f"bleed{code}"]] - table[:, columns[f"idle{code}"]] for code in CODES])
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(bleed <= 0):
        raise BlockError("a pump source delivers no current or the wrong sign")
    return up, dn, bleed


# ============================================================================
# Pump in pulsed operation
# ============================================================================

def pulse_cases():
    """(tag, code, lag, hold): two lags at the first hold, and the first lag at the second hold."""
    cases = []
    for code in PULSE_CODES:
        for lag, hold in ((PULSE_LAGS[0], PULSE_HOLDS[0]), (PULSE_LAGS[1], PULSE_HOLDS[0]),
                          (PULSE_LAGS[0], PULSE_HOLDS[1])):
            cases.append((f"c{code}_{round(lag * 1e12)}_{round(hold * 1e3)}", code, lag, hold))
    return cases


def pulse_deck(env, code):
    """Detector and pump with the bleed on, cp_out held, the divider a fixed lag behind the reference; one code."""
    lines = head("pump charge in pulsed operation", env, stdcells=True)
    lines += clock("ref", T_CLOCK)
    for index, lag in enumerate(PULSE_LAGS):
        lines += clock(f"div{index}", T_CLOCK + lag)
    meas = []
    start, stop = T_CLOCK - 2e-9 + PULSE_FROM * T_REF, T_CLOCK - 2e-9 + PULSE_TO * T_REF
    for tag, _, lag, hold in [case for case in pulse_cases() if case[1] == code]:
        divider = f"div{PULSE_LAGS.index(lag)}"
        lines += [f"xpfd_{tag} vdd 0 ref {divider} one up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
                  f"xref_{tag} vdd 0 one icp_ref_{tag} pump_ref",
                  f"xcp_{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} {code_bits(code)} one zero icp_ref_{tag} "
                  f"cp_{tag} cp",
                  f"vcp_{tag} cp_{tag} 0 {hold}"]
        meas.append(f"meas tran q_{tag} integ i(vcp_{tag}) from={start:.4e} to={stop:.4e}")
    lines += control(f"tran 10p {stop + 1e-9:.4e} 0 20p", meas, ladder=bench.FLOPS)
    return "\n".join(lines) + "\n"


def pulse_charges(log):
    """Charge into cp_out per reference period for each pulse case, from the log's measures."""
    periods = PULSE_TO - PULSE_FROM
    values = measured(log, [f"q_{tag}" for tag, *_ in pulse_cases()])
    return {tag: values[f"q_{tag}"] / periods for tag, *_ in pulse_cases()}


def pulse_pump(charges, icp, bleed_fraction):
    """Pulse gain, leak and offset of the pump by code, from the charge per period of each case.

    The charge per period is taken as q = Ip lag - bleed_fraction Icp T + (I0 - G v) T, with Icp and
    the bleed from the DC sweep. Ip is the charge per second of lag, G the conductance that the
    steered nodes' charge gives at cp_out (v), and I0 the rest. The bank's codes step geometrically, so
    each figure is taken per ampere of the DC current at the two measured codes, drawn linearly in code
    between them, and scaled by the DC current of every code.
    """
    found = {}
    for code in PULSE_CODES:
        q = {(lag, hold): charges[tag] for tag, c, lag, hold in pulse_cases() if c == code}
        (lag0, lag1), (hold0, hold1) = PULSE_LAGS, PULSE_HOLDS
        gain = (q[lag1, hold0] - q[lag0, hold0]) / (lag1 - lag0)
        leak = -(q[lag0, hold1] - q[lag0, hold0]) / (hold1 - hold0) / T_REF
        if not 0.5 * icp[code] < gain < 1.5 * icp[code]:
            raise BlockError(f"pulse gain at code {code} is {gain * 1e6:.1f} uA against {icp[code] * 1e6:.1f} uA in DC")
        if not abs(leak) * (hold1 - hold0) < icp[code]:
            raise BlockError(f"pump leak at code {code} is {leak * 1e6:.1f} uS, more than its current over the holds")
        offset = (q[lag0, hold0] - gain * lag0 + bleed_fraction * icp[code] * T_REF) / T_REF + leak * hold0
        found[code] = (gain, leak, offset)
    first, last = PULSE_CODES
    parts = {"icp_pulse_a": [], "pump_leak_s": [], "pump_offset_a": []}
    for code in CODES:
        share = (code - first) / (last - first)
        for index, name in enumerate(parts):
            per_ampere = (1 - share) * found[first][index] / icp[first] + share * found[last][index] / icp[last]
            parts[name].append(float(per_ampere * icp[code]))
    return parts


# ============================================================================
# Detector reset delay
# ============================================================================

def detector_deck(env):
    """Two detectors loaded by their pumps: edges together, and the divider 1 ns late."""
    lines = head("detector reset delay", env, stdcells=True)
    lines += clock("ref", T_CLOCK) + clock("div", T_CLOCK) + clock("late", T_CLOCK + DIV_LATE)
    for tag, divider in (("a", "div"), ("b", "late")):
        lines += [f"xpfd_{tag} vdd 0 ref {divider} one up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
                  f"xref_{tag} vdd 0 one icp_ref_{tag} pump_ref",
                  f"xcp_{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} {code_bits(3)} zero zero icp_ref_{tag} "
                  f"cp_{tag} cp",
                  f"vcp_{tag} cp_{tag} 0 {{vdd/2}}"]
    stop = T_CLOCK + (max(PULSES) + 1) * T_REF
    # Each pulse is found after half a period ahead of its reference edge, because the operating point can leave
    # either flop set at time zero (up high at ss_bcs, 1.14 V, -40 C), which shifts a count of edges from zero.
    meas = []
    for tag in ("a", "b"):
        for line in ("up", "dn"):
            for k in PULSES:
                after = T_CLOCK + (k - 1) * T_REF - T_REF / 2
                meas.append(f"meas tran w_{line}_{tag}_{k} trig v({line}_{tag}) val={env['vdd'] / 2:.4f} rise=1 "
                            f"td={after:.4e} targ v({line}_{tag}) val={env['vdd'] / 2:.4f} fall=1 td={after:.4e}")
    lines += control(f"tran 10p {stop:.4e} 0 20p", meas, ladder=bench.FLOPS)
    return "\n".join(lines) + "\n"


def reset_delays(log):
    names = [f"w_{line}_{tag}_{k}" for tag in ("a", "b") for line in ("up", "dn") for k in PULSES]
    values = measured(log, names)

    def width(line, tag):
        return float(np.mean([values[f"w_{line}_{tag}_{k}"] for k in PULSES]))

    together = 0.5 * (width("up", "a") + width("dn", "a"))
    late_dn = width("dn", "b")
    late_up = width("up", "b") - DIV_LATE
    if not 20e-12 < together < 2e-9:
        raise BlockError(f"detector reset delay of {together * 1e12:.0f} ps is not plausible")
    return together, late_up, late_dn


# ============================================================================
# Filter values
# ============================================================================

def filter_deck(env, folder):
    """The filter driven at cp_out with vtune held, at vtune with cp_out held, and at cp_out while forced."""
    lines = head("loop filter values", env, stdcells=True)
    lines += ["xlf_a vdd 0 zero cp_a vt_a lf", "vac_a cp_a 0 dc {vdd/2} ac 1", "vvt_a vt_a 0 dc {vdd/2}",
              "xlf_b vdd 0 zero cp_b vt_b lf", "vcp_b cp_b 0 dc {vdd/2}", "vac_b vt_b 0 dc {vdd/2} ac 1",
              "xlf_c vdd 0 one cp_c vt_c lf", "vac_c cp_c 0 dc {vdd/2} ac 1", "vvt_c vt_c 0 dc {vdd/2}",
              "* every node held at one voltage, for the leak of C1's top plate",
              "xlf_d vdd 0 zero cp_d vt_d lf", "vleak held 0 dc {vdd/2}", "vcp_d cp_d held 0", "vvt_d vt_d held 0",
              "vplate_d xlf_d.c1_top held 0",
              "* the window comparator's inputs on vtune, biased and enabled",
              "xbias_e vdd 0 one ib_vco_e ib_vbuf_e ib_div1_e ib_div2_e ib_div3_e ib_div4_e ib_retime_e ib_outbuf_e "
              "ib_dcc_e ib_vcomp_e bias",
              *[f"rib_{name}_e {name}_e 0 10k" for name in ("ib_vco", "ib_vbuf", "ib_div1", "ib_div2", "ib_div3",
                                                            "ib_div4", "ib_retime", "ib_outbuf", "ib_dcc")],
              "xvcomp_e vdd 0 one ib_vcomp_e vt_e zero hi_e lo_e vcomp", "vac_e vt_e 0 dc {vdd/2} ac 1"]
    sweep = " ".join(f"{value:g}" for value in (LEAK_POINTS[0], LEAK_POINTS[1], LEAK_POINTS[1] - LEAK_POINTS[0]))
    lines += control(f"dc vleak {sweep}\nwrdata {folder / 'filter_leak.txt'} i(vplate_d)\nac dec 1 1e3 1e8",
                     ["let ya = -i(vac_a)", "let yb = -i(vac_b)", "let yc = -i(vac_c)", "let vc = v(xlf_c.c1_top)",
                      f"wrdata {folder / 'filter_ac.txt'} real(ya) imag(ya) real(yb) imag(yb) real(yc) imag(yc) "
                      "real(vc)", "let ye = -i(vac_e)", f"wrdata {folder / 'vcomp_input.txt'} real(ye) imag(ye)"])
    return "\n".join(lines) + "\n"


def plate_leak(table):
    """(a, s) of the current a - s v that C1's top plate takes from the cell's other devices."""
    if table.shape != (2, 2) or not np.allclose(table[:, 0], LEAK_POINTS, atol=1e-6):
        raise BlockError(f"the plate's leak table holds {table.shape[0]} points, not {len(LEAK_POINTS)}")
    (v_low, i_low), (v_high, i_high) = table
    if not np.all(np.abs(table[:, 1]) < 1e-5):
        raise BlockError(f"the plate's leak of {i_low * 1e6:.3g} and {i_high * 1e6:.3g} uA is not plausible")
    slope = (i_low - i_high) / (v_high - v_low)
    return float(i_high + slope * v_high), float(slope)


def at_frequency(table, frequency):
    row = np.flatnonzero(np.isclose(table[:, 0], frequency, rtol=1e-6))
    if len(row) != 1:
        raise BlockError(f"the AC table has no point at {frequency:g} Hz")
    return table[row[0]]


def filter_values(table):
    """R1, C1, C2, R3 and the drawn C3 from the two AC admittances.

    At the vtune end with cp_out held, Y = 1/R3 + s C3. At cp_out with vtune
    held, Y - 1/R3 = s C2 + s C1 / (1 + s R1 C1), which is solved at a low and
    a high frequency by a few fixed-point steps. While force is high, the
    current at cp_out beyond 1/R3 flows through the switch to C1's top plate
    and on through the divider, and the plate's voltage splits the two.
    """
    out = at_frequency(table, F_OUTPUT)
    w_out = 2 * math.pi * F_OUTPUT
    if not (out[3] > 0 and out[4] > 0):
        raise BlockError("the filter's output admittance has the wrong sign")
    r3 = 1 / out[3]
    c3 = out[4] / w_out

    low, high = at_frequency(table, F_LOW), at_frequency(table, F_HIGH)
    w_low, w_high = 2 * math.pi * F_LOW, 2 * math.pi * F_HIGH
    g_high = high[1] - 1 / r3
    b_low, b_high = low[2] / w_low, high[2] / w_high
    if not (g_high > 0 and b_low > 0 and b_high > 0):
        raise BlockError("the filter's input admittance has the wrong sign")
    r1, c2 = 1 / g_high, b_high
    c1 = b_low - c2
    for _ in range(20):
        x_low, x_high = (w_low * r1 * c1) ** 2, (w_high * r1 * c1) ** 2
        c2 = b_high - c1 / (1 + x_high)
        c1 = (b_low - c2) * (1 + x_low)
        # conductance at the high point: w^2 R1 C1^2 / (1 + w^2 R1^2 C1^2), larger root
        a = g_high * (w_high * c1) ** 2
        r1 = ((w_high * c1) ** 2 + math.sqrt((w_high * c1) ** 4 - 4 * g_high * a)) / (2 * a)
    forced, plate = low[5] - 1 / r3, low[7]
    if not (forced > 1 / r3 and 0 < plate < 1):
        raise BlockError("force does not connect cp_out to its preset")
    # R1 joins cp_out to the plate beside the switch, so its conductance is taken out of the path
    path = (1 - plate) / forced
    if not path < r1:
        raise BlockError("the path from cp_out to C1 while forced is not below R1")
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3_drawn": c3,
            "force_divider_ohm": plate / forced, "force_switch_ohm": 1 / (1 / path - 1 / r1)}


def vcomp_input(table):
    """Capacitance that the window comparator's inputs put on vtune, from its AC admittance."""
    out = at_frequency(table, F_OUTPUT)
    capacitance = out[2] / (2 * math.pi * F_OUTPUT)
    if not 0 < capacitance < 1e-12 or abs(out[1]) > out[2]:
        raise BlockError(f"the comparator's input admittance of {out[1]:.3g} + j{out[2]:.3g} S is not a capacitance")
    return float(capacitance)


# ============================================================================
# Comparator thresholds and bias start
# ============================================================================

def ramps(vdd):
    low, high = LOW_SHARE * vdd, HIGH_SHARE * vdd
    return [(low - RAMP_SPAN, low + RAMP_SPAN), (low + RAMP_SPAN, low - RAMP_SPAN),
            (high - RAMP_SPAN, high + RAMP_SPAN), (high + RAMP_SPAN, high - RAMP_SPAN)]


def vcomp_schedule(vdd):
    steps = ramps(vdd)
    points = [(0.0, steps[0][0]), (T_BIAS, steps[0][0])]
    time = T_BIAS
    for start, stop in steps:
        points += [(time + T_EDGE, start), (time + T_RAMP, stop)]
        time += T_RAMP
    return points, time


def vcomp_deck(env, folder):
    """Bias and comparator from a cold enable; vtune ramps slowly across both thresholds."""
    points, stop = vcomp_schedule(env["vdd"])
    lines = head("comparator thresholds and bias start", env, stdcells=True)
    lines += ["ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})", "ren en_src en 1k",
              "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_sense bias",
              *[f"rib_{name} {name} 0 10k" for name in ("ib_vco", "ib_vbuf", "ib_div1", "ib_div2", "ib_div3",
                                                        "ib_div4", "ib_retime", "ib_outbuf", "ib_dcc")],
              "vsense ib_sense ib_vcomp 0",
              "vtune_src vt_src 0 pwl(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in points) + ")",
              f"rvtune vt_src vtune {R_VTUNE:g}",
              f"cvtune vtune 0 {C_VTUNE:g}",
              *clock("ref", T_REF / 2),
              "xvcomp vdd 0 en ib_vcomp vtune ref hi lo vcomp",
              "xhi_load hi_q hi vdd 0 sg13g2_buf_1",
              "xlo_load lo_q lo vdd 0 sg13g2_buf_1"]
    lines += control(f"tran 20p {stop:.4e} 0 250p",
                     [f"wrdata {folder / 'vcomp_wave.txt'} v(vtune) v(ref) v(hi) v(lo) i(vsense)"])
    return "\n".join(lines) + "\n", stop


def sampled(time, wave, instants):
    return np.interp(instants, time, wave)


def vcomp_thresholds(table, vdd):
    """Thresholds of hi and lo, each the mean of its rising and falling ramp, and the bias start time."""
    time, vtune, ref, hi, lo, sense = table.T
    edges = tuning.crossings(time, ref, vdd / 2, "rise")
    edges = edges[(edges > T_BIAS) & (edges < time[-1] - T_REF)]
    # vcomp samples at the edge; its outputs are read half a period later
    at_edge = sampled(time, vtune, edges)
    hi_out = sampled(time, hi, edges + T_REF / 2) > vdd / 2
    lo_out = sampled(time, lo, edges + T_REF / 2) > vdd / 2

    def switch(output, start, stop):
        window = (edges >= start) & (edges < stop)
        values, levels = at_edge[window], output[window]
        change = np.flatnonzero(levels[1:] != levels[:-1])
        if len(change) != 1:
            raise BlockError(f"comparator output changes {len(change)} times on a ramp, not once")
        k = change[0]
        return 0.5 * (values[k] + values[k + 1])

    bounds = [T_BIAS + index * T_RAMP for index in range(len(ramps(vdd)) + 1)]
    low = 0.5 * (switch(lo_out, bounds[0], bounds[1]) + switch(lo_out, bounds[1], bounds[2]))
    high = 0.5 * (switch(hi_out, bounds[2], bounds[3]) + switch(hi_out, bounds[3], bounds[4]))

    # Bias start is the last time the comparator's bias current rises through its share of the settled
    # value, because the enable's edge couples a spike of either sign into the current first.
    quiet = (time > T_BIAS - 50e-9) & (time < T_BIAS)
    settled = np.mean(sense[quiet])
    if settled == 0 or np.ptp(sense[quiet]) > 0.1 * abs(settled):
        raise BlockError("the bias gives the comparator no steady current")
    below = np.flatnonzero((time < T_BIAS - 50e-9) & (sense / settled < BIAS_SHARE))
    if sense[0] / settled >= BIAS_SHARE or len(below) == 0:
        raise BlockError("the bias current is already up before en rises")
    return high, low, float(time[below[-1] + 1] - EN_RISE)


# ============================================================================
# Oscillator bands, varactors and start
# ============================================================================

def tuning_deck(env, folder, next_stages=True, bands=vco.BANDS, name="vco"):
    """(plateaus, stop time, deck) of the vco bench's transient through the bands, its waveform in NAME_wave.txt."""
    plateaus, bits, tune, stop = vco.schedule(bands=bands)
    text = vco.deck(env["header"], env["netlist"], Path(folder), bits, tune, stop, env["vdd"], next_stages)
    if "vco_wave.txt" not in text:
        raise BlockError("the vco bench's deck no longer writes vco_wave.txt")
    return plateaus, stop, text.replace("vco_wave.txt", f"{name}_wave.txt")


def tuning_table(folder, stop, name="vco"):
    table = read_table(Path(folder) / f"{name}_wave.txt", 10)
    if table[-1, 0] < 0.999 * stop:
        raise BlockError(f"tuning transient stopped at {table[-1, 0]:.3e} s of {stop:.3e} s")
    return table


def tuning_run(env, folder, next_stages=True):
    """The vco bench's transient through every band, with its deck or with vbuf's loads as capacitance."""
    plateaus, stop, text = tuning_deck(env, folder, next_stages)
    log, seconds = simulate(folder, "vco", text)
    return plateaus, tuning_table(folder, stop), seconds


def band_curves(plateaus, table, bands=vco.BANDS):
    time, tank = table[:, 0], table[:, 1] - table[:, 2]
    curves = []
    for band in bands:
        frequency = []
        for vtune in vco.VTUNE:
            (start, end), = [(s, e) for b, v, s, e in plateaus if b == band and v == vtune]
            try:
                frequency.append(tuning.frequency(time, tank, start, end, min_cycles=3))
            except ValueError as error:
                raise BlockError(f"band {band} at {vtune} V does not oscillate ({error})") from None
        curves.append({"vtune": list(vco.VTUNE), "frequency": frequency})
    return curves


def varactor_capacitance(plateaus, table):
    """Charge into vtune over the vco bench's step on its step band, as vco.py reads it."""
    time, tank = table[:, 0], table[:, 1] - table[:, 2]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (table[1:, 7] + table[:-1, 7]) * np.diff(time))))
    edges = tuning.crossings(time, tank)
    (_, _, s0, e0), (_, _, s1, e1) = [p for p in plateaus if p[0] == vco.STEP_BAND and p[1] in (vco.MID, vco.VTUNE_STEP)]
    q0 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s0) & (edges <= e0)])
    q1 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s1) & (edges <= e1)])
    return abs(q1 - q0) / (vco.VTUNE_STEP - vco.MID)


def start_deck(env, folder):
    """The vco bench's deck on one band, its tank offset replaced by a kick of the tank's kT/C charge.

    With the bias up at the operating point, the tank starts from a charge
    kick into tank_p of sqrt(kT C) at START_KICK, which stands in for the
    noise that starts it in silicon.
    """
    bits = {bit: [(0.0, (START_BAND >> bit) & 1)] for bit in range(4)}
    text = vco.deck(env["header"], env["netlist"], Path(folder), bits, [(0.0, START_VTUNE)], START_STOP, env["vdd"],
                    next_stages=False)
    offset = re.search(r"(?m)^\.ic v\(tank_p\).*\n", text)
    if offset is None or "vco_wave.txt" not in text:
        raise BlockError("the vco bench's deck no longer has the tank offset or the waveform this bench replaces")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    c_tank = 1 / ((2 * math.pi * 3e9) ** 2 * TANK_L)
    charge = math.sqrt(BOLTZMANN * (temperature + 273.15) * c_tank)
    kick = (f"ikick 0 tank_p pwl(0 0 {START_KICK:.3e} 0 {START_KICK + 1e-12:.3e} {charge / 10e-12:.4e} "
            f"{START_KICK + 11e-12:.3e} {charge / 10e-12:.4e} {START_KICK + 12e-12:.3e} 0)\n")
    text = text.replace(offset.group(0), kick).replace("vco_wave.txt", "start_wave.txt")
    return text


def oscillator_start(table):
    """Time from the kick to the tank reaching half its final swing, and the final swing."""
    time, tank = table[:, 0], table[:, 1] - table[:, 2]
    final = np.ptp(tank[time > START_STOP - 1e-9]) / 2
    if not final > 0.1:
        raise BlockError(f"the tank's swing is {final:.3f} V at the end of the start run")
    reached = np.flatnonzero(np.abs(tank) >= 0.5 * final)
    if len(reached) == 0 or time[reached[0]] > START_STOP - 2e-9:
        raise BlockError("the tank does not reach half its swing inside the start run")
    return float(time[reached[0]] - START_KICK), float(final)


# ============================================================================
# All blocks
# ============================================================================

def measure(env, folder):
    """Every block's deck run side by side, then each read in turn."""
    folder = Path(folder)
    figures, parts = {}, {}
    vcomp_text, _ = vcomp_deck(env, folder)
    tuning = {name: tuning_deck(env, folder, False, bands, name) for name, bands in TUNING_HALVES.items()}
    decks = {"pump_dc": pump_deck(env, folder), "detector": detector_deck(env),
             "filter_ac": filter_deck(env, folder), "vcomp": vcomp_text, "start": start_deck(env, folder)}
    decks |= {name: text for name, (_, _, text) in tuning.items()}
    decks |= {f"pump_pulse_c{code}": pulse_deck(env, code) for code in PULSE_CODES}
    # longest first, so that the short runs fill in beside the oscillator's
    order = (*TUNING_HALVES, *(f"pump_pulse_c{code}" for code in PULSE_CODES), "vcomp", "detector", "pump_dc",
             "start", "filter_ac")
    runs = side_by_side(folder, {name: decks[name] for name in order})
    seconds = {"pump": runs["pump_dc"][1], "pulse": sum(runs[f"pump_pulse_c{code}"][1] for code in PULSE_CODES),
               "detector": runs["detector"][1], "filter": runs["filter_ac"][1], "vcomp": runs["vcomp"][1],
               "vco": sum(runs[name][1] for name in TUNING_HALVES), "start": runs["start"][1]}

    # pump
    up, dn, bleed = pump_currents(pump_table(folder))
    middle = PUMP_POINTS.index(MID)
    icp = 0.5 * (up[:, middle] + dn[:, middle])
    parts["icp_a"] = [float(value) for value in icp]
    parts["bleed_fraction"] = float(np.mean(bleed[:, middle] / icp))
    for code in CODES:
        figures[f"icp_up_c{code}_ua"] = up[code, middle] * 1e6
        figures[f"icp_dn_c{code}_ua"] = dn[code, middle] * 1e6
    edge_change = np.concatenate([up / up[:, [middle]], dn / dn[:, [middle]]]) - 1
    figures["icp_window_change_pct"] = float(np.max(np.abs(edge_change)) * 100)
    figures["icp_mismatch_pct"] = float(np.max(np.abs(up[:, middle] / dn[:, middle] - 1)) * 100)
    figures["bleed_fraction"] = parts["bleed_fraction"]
    figures["bleed_spread_pct"] = float(np.ptp(bleed[:, middle] / icp) / parts["bleed_fraction"] * 100)

    # pump in pulsed operation
    log = "".join(runs[f"pump_pulse_c{code}"][0] for code in PULSE_CODES)
    pulsed = pulse_pump(pulse_charges(log), parts["icp_a"], parts["bleed_fraction"])
    parts.update(pulsed)
    for code in PULSE_CODES:
        figures[f"icp_pulse_c{code}_ua"] = pulsed["icp_pulse_a"][code] * 1e6
        figures[f"pump_leak_c{code}_us"] = pulsed["pump_leak_s"][code] * 1e6
        figures[f"pump_offset_c{code}_ua"] = pulsed["pump_offset_a"][code] * 1e6

    # detector
    log = runs["detector"][0]
    together, late_up, late_dn = reset_delays(log)
    parts["reset_delay_s"] = together
    figures["reset_delay_ps"] = together * 1e12
    figures["reset_delay_late_up_ps"] = late_up * 1e12
    figures["reset_delay_late_dn_ps"] = late_dn * 1e12

    # filter
    values = filter_values(read_table(folder / "filter_ac.txt", 8))
    parts.update({name: values[name] for name in ("r1", "c1", "c2", "r3", "force_divider_ohm", "force_switch_ohm")})
    parts["plate_leak_a"], parts["plate_leak_s"] = plate_leak(read_table(folder / "filter_leak.txt", 2))
    figures["plate_leak_ua"] = (parts["plate_leak_a"] - parts["plate_leak_s"] * env["vdd"] / 2) * 1e6
    figures["plate_leak_us"] = parts["plate_leak_s"] * 1e6
    figures["force_divider_ohm"] = values["force_divider_ohm"]
    figures["force_switch_ohm"] = values["force_switch_ohm"]
    figures.update({"r1_kohm": values["r1"] / 1e3, "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12,
                    "r3_kohm": values["r3"] / 1e3, "c3_drawn_pf": values["c3_drawn"] * 1e12})

    # comparator and bias
    high, low, bias_start = vcomp_thresholds(read_table(folder / "vcomp_wave.txt", 6), env["vdd"])
    parts.update({"vcomp_high_v": high, "vcomp_low_v": low, "bias_start_s": bias_start})
    figures.update({"vcomp_high_v": high, "vcomp_low_v": low, "bias_start_ns": bias_start * 1e9})

    # oscillator
    parts["curves"] = []
    for name, bands in TUNING_HALVES.items():
        plateaus, stop, _ = tuning[name]
        table = tuning_table(folder, stop, name)
        parts["curves"] += band_curves(plateaus, table, bands)
        if vco.STEP_BAND in bands:
            parts["c_varactor"] = varactor_capacitance(plateaus, table)
    # vcomp sits on vtune in the loop, so its inputs count in C3 with the drawn capacitor and the varactors
    c_vcomp = vcomp_input(read_table(folder / "vcomp_input.txt", 3))
    parts["c3"] = values["c3_drawn"] + parts["c_varactor"] + c_vcomp
    figures.update({"c_varactor_pf": parts["c_varactor"] * 1e12, "c_vcomp_pf": c_vcomp * 1e12,
                    "c3_total_pf": parts["c3"] * 1e12})
    every = np.array([curve["frequency"] for curve in parts["curves"]])
    figures["fmin_ghz"] = every.min() / 1e9
    figures["fmax_ghz"] = every.max() / 1e9

    start, swing = oscillator_start(read_table(folder / "start_wave.txt", 10))
    parts["osc_start_s"] = start
    figures.update({"osc_start_ns": start * 1e9, "osc_start_swing_v": swing})

    for name, value in seconds.items():
        figures[f"cpu_{name}_s"] = value
    return figures, parts
