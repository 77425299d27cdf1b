#!/usr/bin/env python3
# ============================================================================
# pump.py  detector, pump and filter in lock: spur and offset
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import vco  # noqa: E402
from nermash import bench  # noqa: E402
from nermash.bench import processor_seconds, retries  # noqa: E402
from nermash import spur, tuning  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave  # noqa: E402


def env(name):
    return bench_env("pump", name)


# ---- operating points ----
F_REF       = 125e6
PERIOD      = 1 / F_REF
CODE        = 7
VTUNE       = [0.35, 0.6, 0.85]

# ---- oscillator gain, band ends ----
BANDS       = [0, 15]
TUNE_STEP   = 0.075
T_OSC_START = 1e-9
T_BAND      = 4e-9
T_SETTLE    = 0.4e-9
T_MEASURE   = 1.4e-9
MIN_CYCLES  = 2

# The oscillator runs in the vco bench's deck and time step, vbuf loaded by capacitors as in the model stage. A
# change of band settles in about 3.4 ns at slow, while the frequency follows a step of vtune within a cycle.

# ---- offset sweep, div behind ref, seconds ----
DELAYS        = [-0.6e-9, 0.6e-9, 1.6e-9]
SWEEP_PERIODS = 3
IDLE_TOLERANCE = 1e-4        # relative; copies of different draws differed by up to 0.2
SWEEP_SCATTER  = 2.5e-12     # offset, seconds, by which the step control alone moves one period's mean

# ---- bounds of a swept UP or DN current at code 7, amperes ----
ICP_TOP     = 205.5e-6       # the ladder's top code at tt, where RSET is trimmed
SPREAD_LOW  = 0.68           # UP at 0.85 V, cold crossing
SPREAD_HIGH = 1.28           # DN at 0.85 V, fast
DRAW_MARGIN = 1.25           # mismatch samples and crossings not yet run
ICP_LOW     = ICP_TOP * SPREAD_LOW / DRAW_MARGIN
ICP_HIGH    = ICP_TOP * SPREAD_HIGH * DRAW_MARGIN

# A reading outside 112 to 329 uA is a fault of the sweep, not of the pump. Twice or half the tt current falls outside,
# and so does the line through three different pumps that once read 430 uA.

# ---- lock run ----
LOCK_CYCLES = 6
LOCK_AVG    = 2

# ---- clocks ----
T_EDGE      = 50e-12
T_FALL      = 2.4e-9
T_START     = 4e-9
T_RESET     = 1e-9
R_SOURCE    = 200

# ---- time step ----
T_STEP      = 20e-12
T_MAX_SWEEP = 100e-12
TRTOL_SWEEP = 1
T_MAX_LOCK  = 100e-12
TRTOL_LOCK  = 7

# The sweep's step follows the truncation error with trtol tightened from its default of 7, which keeps the offsets
# within 3 ps of a run held to 5 ps while the quiet part of each period is crossed in long steps. The lock run's
# ripple comes within 1.5 % of a run held to 20 ps at a plain 100 ps limit.

# ---- varactor stand-in, F/m2 ----
MIM_DENSITY = 1.5e-3

# ---- bias cell's outputs, in its port order ----
BIAS_OUTPUTS = ["ib_vco", "ib_vbuf", "ib_div1", "ib_div2", "ib_div3", "ib_div4", "ib_retime", "ib_outbuf", "ib_dcc",
                "ib_vcomp"]


def stdcells():
    return Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def tag(vtune):
    return f"v{round(vtune * 100):03d}"


def clock(name, delay):
    """A bench pulse through a source resistor into a kit buffer, as the reference pin sees it."""
    # Every clock falls T_FALL after the reference rises, so the falling edges of all copies share one time point.
    # The detector acts on rising edges alone.
    width = T_START + T_FALL - delay - T_EDGE
    if width < 2 * T_EDGE:
        sys.exit(f"pump: a clock at {delay * 1e9:.3f} ns rises too late to fall at {T_FALL * 1e9:.1f} ns")
    return [
        f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {T_EDGE:.2e} {T_EDGE:.2e} {width:.4e} {PERIOD:.4e})",
        f"r{name} {name}_src {name}_in {R_SOURCE}",
        f"x{name}_buf {name} {name}_in vdd 0 sg13g2_buf_2",
    ]


def controls():
    bits = [(CODE >> bit) & 1 for bit in range(3)]
    lines = ["vvdd vdd 0 {vdd}"]
    for name, level in [("en", 1), ("bleed_en", 1), ("vtune_force", 0), ("force", 0)] + \
            [(f"icp{bit}", bits[bit]) for bit in range(3)]:
        lines += [f"v{name} {name}_src 0 {'{vdd}' if level else '0'}", f"r{name} {name}_src {name} 1k"]

    # The detector is held in reset through the operating point, because with its flops free the operating point
    # fails at ss, 1.14 V and -40 C.
    lines += [f"vrst_n rst_n_src 0 pwl(0 0 {T_RESET:.2e} 0 {T_RESET + T_EDGE:.2e} {{vdd}})", "rrst_n rst_n_src rst_n 1k"]
    return lines


def pump(name, ref, div):
    """Detector, reference and pump of one copy, driving cp_{name}."""
    return [
        f"xpfd_{name} vdd 0 {ref} {div} rst_n up_{name} upb_{name} dn_{name} dnb_{name} pfd",
        f"xref_{name} vdd 0 en icp_ref_{name} pump_ref",
        f"xcp_{name} vdd 0 up_{name} upb_{name} dn_{name} dnb_{name} icp0 icp1 icp2 bleed_en vtune_force "
        f"icp_ref_{name} cp_{name} cp",
    ]


def comparator(name):
    """vcomp on the copy's vtune, clocked by its reference and fed by a bias cell of its own, as in the IP."""
    currents = [f"{output}_{name}" for output in BIAS_OUTPUTS]
    return [
        f"xbias_{name} vdd 0 en {' '.join(currents)} bias",
        *[f"r{current} {current} 0 10k" for current in currents if not current.startswith("ib_vcomp")],
        f"xvcomp_{name} vdd 0 en ib_vcomp_{name} vtune_{name} ref_{name} hi_{name} lo_{name} vcomp",
    ]


def header(title, netlist_header, netlist):
    return [f"* {title}", f".include {netlist_header}", f".include {netlist}", f".include {stdcells()}", ""]


def transient(stop, ceiling, trtol):
    """Options and tran line of the sweep and lock decks."""
    return [
        f".options method=trap trtol={trtol}",
        bench.FLOPS.rungs[0],
        ".control",
        "set num_threads=1",
        f"tran {T_STEP:.2e} {stop:.4e} 0 {ceiling:.2e}",
    ]


# ============================================================================
# Oscillator gain and varactor capacitance
# ============================================================================

def tuning_schedule():
    """Plateaus as (band, vtune, start, stop) and the PWL points of the band bits and vtune."""
    plateaus = []
    bits = {bit: [(0.0, 0.0)] for bit in range(4)}
    tune = [(0.0, VTUNE[0] - TUNE_STEP)]
    time = T_OSC_START
    for band in BANDS:
        for bit in range(4):
            bits[bit] += [(time, bits[bit][-1][1]), (time + T_EDGE, (band >> bit) & 1)]
        time += T_BAND
        for point in VTUNE:
            for side in (-1, 1):
                level = point + side * TUNE_STEP
                tune += [(time, tune[-1][1]), (time + T_EDGE, level)]
                plateaus.append((band, level, time + T_SETTLE, time + T_SETTLE + T_MEASURE))
                time += T_SETTLE + T_MEASURE
    return plateaus, bits, tune, time


def oscillator(folder, netlist_header, netlist, vdd):
    """Gain of the band of largest gain and the capacitance on vtune, at each point of VTUNE."""
    plateaus, bits, tune, stop = tuning_schedule()
    simulate(folder, "pump_tuning", vco.deck(netlist_header, netlist, folder, bits, tune, stop, vdd, next_stages=False))
    wave = read_wave("pump", folder / "vco_wave.txt", 10)
    time = wave[:, 0]
    if time[-1] < 0.999 * stop:
        sys.exit(f"pump: oscillator run stopped at {time[-1]:.3e} s of {stop:.3e} s")
    tank = wave[:, 1] - wave[:, 2]
    # i(vt), the tuning source's current, is the seventh saved vector
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:, 7] + wave[:-1, 7]) * np.diff(time))))
    edges = tuning.crossings(time, tank)

    freq, held = {}, {}
    for band, level, start, end in plateaus:
        try:
            freq[band, level] = tuning.frequency(time, tank, start, end, min_cycles=MIN_CYCLES)
        except ValueError as error:
            sys.exit(f"pump: band {band} at vtune {level:.3f} V does not oscillate ({error})")
        held[band, level] = tuning.whole_cycle_mean(time, charge, edges[(edges >= start) & (edges <= end)])

    gain, capacitance, band_used = {}, {}, {}
    for point in VTUNE:
        low, high = point - TUNE_STEP, point + TUNE_STEP
        slopes = {band: (freq[band, high] - freq[band, low]) / (high - low) for band in BANDS}
        band_used[point] = max(BANDS, key=lambda band: slopes[band])
        gain[point] = slopes[band_used[point]]
        if gain[point] <= 0:
            sys.exit(f"pump: oscillator gain at {point} V is not positive ({gain[point] / 1e6:.1f} MHz/V)")
        capacitance[point] = abs(held[band_used[point], high] - held[band_used[point], low]) / (high - low)
    for band in BANDS:
        for point in VTUNE:
            slope = (freq[band, point + TUNE_STEP] - freq[band, point - TUNE_STEP]) / (2 * TUNE_STEP)
            print(f"kvco_b{band:02d}_{tag(point)}_mhz_per_v = {slope / 1e6:.2f}")
    return gain, capacitance, band_used


# ============================================================================
# Offset sweep and lock run
# ============================================================================

def sweep_windows():
    """Start of each period over which the mean output current is taken."""
    return [T_START - PERIOD / 4 + k * PERIOD for k in range(SWEEP_PERIODS)]


def sweep_deck(netlist_header, netlist, vdd, wave, index):
    """One pump at each vtune point, cp held there, with div behind ref by DELAYS[index]."""
    delay = DELAYS[index]
    lines = header("pump offset sweep", netlist_header, netlist) + controls()
    vectors = []
    for point in VTUNE:
        # The earlier clock rises at T_START in every copy and deck, so that the edges of all copies share time points.
        name = tag(point)
        lines += clock(f"ref_{name}", T_START + max(0.0, -delay)) + clock(f"div_{name}", T_START + max(0.0, delay))
        lines += pump(name, f"ref_{name}", f"div_{name}")
        lines += [f"vout_{name} cp_{name} 0 {point:.4f}"]
        vectors.append(f"i(vout_{name})")

    # The means are taken from the written currents, because meas avg stops at the first time point past its end,
    # which lies up to a whole step beyond the period once the steps are long.
    starts = sweep_windows()
    lines += transient(starts[-1] + PERIOD + T_EDGE, T_MAX_SWEEP, TRTOL_SWEEP)
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} " + " ".join(vectors)]

    # reset path, where div leads so that the UP pulse is the reset pulse alone
    if delay < 0:
        name, half, start = tag(0.6), vdd / 2, starts[-1]
        lines += [
            f"meas tran reset_delay trig v(xpfd_{name}.both_n) val={half:.4f} fall=1 td={start:.4e} "
            f"targ v(xpfd_{name}.dly6) val={half:.4f} fall=1 td={start:.4e}",
            f"meas tran reset_pulse trig v(up_{name}) val={half:.4f} rise=1 td={start:.4e} "
            f"targ v(up_{name}) val={half:.4f} fall=1 td={start:.4e}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_deck(netlist_header, netlist, offset, capacitance, wave):
    """One pump into the loop filter at each vtune point, vtune loaded by a stand-in for the varactors."""
    lines = header("pump in lock", netlist_header, netlist) + controls()
    conditions, vectors = [], []
    for point in VTUNE:
        name = tag(point)
        side = np.sqrt(capacitance[point] / MIM_DENSITY) * 1e6
        lines += clock(f"ref_{name}", T_START) + clock(f"div_{name}", T_START + offset[point])
        lines += pump(name, f"ref_{name}", f"div_{name}")
        lines += [
            f"xlf_{name} vdd 0 force cp_{name} vtune_{name} lf",
            f"xvar_{name} vtune_{name} 0 cap_cmim w={side:.2f}u l={side:.2f}u",
            *comparator(name),
        ]
        conditions += [f"v(xlf_{name}.c1_top)={point:.4f}", f"v(cp_{name})={point:.4f}", f"v(vtune_{name})={point:.4f}"]
        vectors.append(f"v(vtune_{name})")
    lines += [
        ".ic " + " ".join(conditions),
    ] + transient(T_START + LOCK_CYCLES * PERIOD, T_MAX_LOCK, TRTOL_LOCK) + [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    code, log, seconds = bench.ngspice(folder, f"{name}.sp")
    print(f"cpu_{name}_s = {seconds:.1f}")
    (folder / f"{name}.log").write_text(log)
    if code != 0 or re.search(r"(?im)^\s*(error|fatal)", log):
        sys.exit(f"pump: ngspice failed on {name}, see {folder / (name + '.log')}")
    return log


def measures(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match or re.search(rf"(?im)^\s*{name}.*failed", log):
            sys.exit(f"pump: measure {name} found no value")
        found[name] = float(match.group(1))
    return found


def same_pumps(idle, tolerance=IDLE_TOLERANCE):
    """Whether the idle currents of every deck agree, [deck][point], so that each point holds one pump throughout."""
    idle = np.asarray(idle, dtype=float)
    if idle.ndim != 2 or idle.shape[0] < 2 or not np.all(np.isfinite(idle)):
        raise ValueError("idle currents must be finite, [deck][point], from two decks or more")
    scale = np.max(np.abs(idle), axis=0)
    if np.any(scale == 0):
        raise ValueError("a pump draws no idle current")
    return bool(np.all(np.ptp(idle, axis=0) <= tolerance * scale))


def check_currents(sweep, low=ICP_LOW, high=ICP_HIGH):
    """Stops the bench on an UP or DN current of the sweep outside low to high."""
    for point in VTUNE:
        for side in ("up", "dn"):
            value = sweep.get(point, {}).get(side)
            if value is None or not np.isfinite(value):
                sys.exit(f"pump: the sweep gives no {side} current at {point} V")
            if not low < value < high:
                sys.exit(f"pump: {side} current {value * 1e6:.1f} uA at {point} V lies outside "
                         f"{low * 1e6:.0f} to {high * 1e6:.0f} uA")


def spread(offset):
    """Largest less least static offset over the vtune points, {vtune: seconds}."""
    values = [offset.get(point) for point in VTUNE]
    if any(value is None or not np.isfinite(value) for value in values):
        raise ValueError("an offset is missing or not finite")
    return float(max(values) - min(values))


def offset_sweep(folder, netlist_header, netlist, vdd):
    """UP and DN currents and offset at each vtune point, the settling ratio and the detector's reset timing."""
    # Each delay runs in a deck of its own, the same deck but for the delay. Under mismatch every instance draws its
    # own devices, so copies at one point with different delays in one deck would be different pumps, and a line
    # through their currents gives no pump's current (a DN current of 430 uA at ff, 1.26 V, -40 C, sample 1). The
    # decks draw in the same order, so each point holds the same pump in every deck, which the idle currents at
    # time zero confirm.
    starts = sweep_windows()
    waves, timing = [], None
    for index in range(len(DELAYS)):
        name = f"pump_sweep_{index}"
        wave_path = folder / f"{name}.txt"
        log = simulate(folder, name, sweep_deck(netlist_header, netlist, vdd, wave_path, index))
        if DELAYS[index] < 0:
            timing = measures(log, ["reset_delay", "reset_pulse"])
        wave = read_wave("pump", wave_path, 1 + len(VTUNE))
        if wave[-1, 0] < starts[-1] + PERIOD:
            sys.exit(f"pump: the sweep {name} stopped early")
        waves.append(wave)
    if timing is None:
        sys.exit("pump: no sweep has div ahead of ref, so the reset path is not measured")
    for name, value in timing.items():
        if not 20e-12 < value < 2e-9:
            sys.exit(f"pump: {name} of {value * 1e12:.1f} ps is not plausible")
    try:
        same = same_pumps([wave[0, 1:] for wave in waves])
    except ValueError as error:
        sys.exit(f"pump: the sweep's idle currents are unusable ({error})")
    if not same:
        sys.exit("pump: the sweep's decks hold different pumps at one point (their idle currents differ)")

    # The mean current of each period settles geometrically once the clocks start, and each period is measured and
    # carried to its final value. The dummy node follows cp_out within the first period, so the last differences
    # are often the step control's scatter alone, whose ratio means nothing.
    rows = [(index, column) for column in range(1, 1 + len(VTUNE)) for index in range(len(DELAYS))]
    means = [[tuning.whole_cycle_mean(waves[index][:, 0], waves[index][:, column], [start, start + PERIOD])
              for start in starts] for index, column in rows]
    try:
        settled, ratio = spur.settled_means(means, scatter=SWEEP_SCATTER * ICP_TOP / PERIOD)
    except ValueError as error:
        sys.exit(f"pump: the sweep's mean currents have not settled ({error})")

    sweep = {}
    for position, point in enumerate(VTUNE):
        average = settled[position * len(DELAYS):(position + 1) * len(DELAYS)]
        try:
            sweep[point] = spur.pump_sweep(DELAYS, average, PERIOD)
        except ValueError as error:
            sys.exit(f"pump: sweep at {point} V gives no pump currents ({error})")
    check_currents(sweep)
    return sweep, ratio, timing


def main():
    folder = Path(env("SIGNOFF_DIR"))
    netlist_header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    # ---- oscillator ----
    gain, capacitance, band_used = oscillator(folder, netlist_header, netlist, vdd)

    # ---- pump currents and offset ----
    sweep, ratio, timing = offset_sweep(folder, netlist_header, netlist, vdd)

    # ---- ripple in lock ----
    wave_path = folder / "pump_vtune.txt"
    offset = {point: sweep[point]["offset"] for point in VTUNE}
    simulate(folder, "pump_lock", lock_deck(netlist_header, netlist, offset, capacitance, wave_path))
    wave = read_wave("pump", wave_path, 1 + len(VTUNE))
    if wave[-1, 0] < T_START + (LOCK_CYCLES - 0.5) * PERIOD:
        sys.exit("pump: the lock run stopped early")

    spurs = {}
    for column, point in enumerate(VTUNE, start=1):
        amplitude = spur.fourier_amplitude(wave[:, 0], wave[:, column], F_REF, periods=LOCK_AVG)
        tail = wave[:, 0] > wave[-1, 0] - LOCK_AVG * PERIOD
        drift = (wave[tail, column][-1] - wave[tail, column][0]) / (LOCK_AVG * PERIOD)
        spurs[point] = spur.spur_dbc(amplitude, gain[point], F_REF)
        name = tag(point)
        up, dn = sweep[point]["up"], sweep[point]["dn"]
        print(f"ref_spur_{name}_dbc = {spurs[point]:.2f}")
        print(f"kvco_{name}_mhz_per_v = {gain[point] / 1e6:.2f}")
        print(f"kvco_band_{name} = {band_used[point]}")
        print(f"cvtune_{name}_ff = {capacitance[point] * 1e15:.1f}")
        print(f"ripple_{name}_uv = {amplitude * 1e6:.3f}")
        print(f"offset_{name}_ps = {offset[point] * 1e12:.1f}")
        print(f"icp_up_{name}_ua = {up * 1e6:.2f}")
        print(f"icp_dn_{name}_ua = {dn * 1e6:.2f}")
        print(f"mismatch_{name}_pct = {100 * (up - dn) / (0.5 * (up + dn)):.2f}")
        print(f"vtune_drift_{name}_mv_per_us = {drift * 1e-3:.3f}")

    worst = max(VTUNE, key=lambda point: spurs[point])
    print(f"ref_spur_dbc = {spurs[worst]:.2f}")
    print(f"ref_spur_worst_vtune_v = {worst:.2f}")
    print(f"offset_min_ps = {min(offset.values()) * 1e12:.1f}")
    print(f"offset_spread_ps = {spread(offset) * 1e12:.1f}")
    print(f"offset_max_ps = {max(offset.values()) * 1e12:.1f}")
    print(f"icp_ua = {0.5 * (sweep[0.6]['up'] + sweep[0.6]['dn']) * 1e6:.2f}")
    print(f"icp_code = {CODE}")
    print(f"reset_delay_ps = {timing['reset_delay'] * 1e12:.1f}")
    print(f"reset_pulse_ps = {timing['reset_pulse'] * 1e12:.1f}")
    print(f"sweep_settling_ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
