#!/usr/bin/env python3
# ============================================================================
# vco.py  tuning curves, swings, start-up and the comparator window
# ============================================================================

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash.bench import hbt_nodeset, ngspice, processor_seconds, retries  # noqa: E402
from nermash import clock, swing, tuning  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402


def env(name):
    return bench_env("vco", name)


# ---- sweep ----
BANDS      = range(16)
VTUNE      = [0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9]
VTUNE_STEP = 0.62
STEP_BAND  = 7
KVCO_LOW   = 0.35
KVCO_HIGH  = 0.85
MID        = 0.6

# ---- timing, seconds ----
# Band 8 clears bits 0 to 2, whose plates charge back up through 5 k, so the run waits
# longer there. Band search dwells 50 ns on a band and never sees this settling.
T_START    = 3e-9
T_BAND     = 2e-9
T_BAND_8   = 8e-9
T_SETTLE   = 0.8e-9
T_MEASURE  = 1.6e-9
T_EDGE     = 50e-12
T_STEP     = 6e-12

# The frequency follows a step of vtune within one cycle, and this bench's rows need it to 1e-4 only, so
# its own run waits less after each step. The model's run keeps T_SETTLE, because its gain is the slope
# of a cubic through the points and moves by a percent at 1e-4.
BENCH_SETTLE = 0.5e-9

# ---- loads beyond the next stages, farads ----
CELL2_CLOCK = 25e-15
PFD_INPUT   = 10e-15
CLOCK_OUT   = 100e-15
CLOCK_GATES = 250e-15

# Stand-in for div23_first and retime on vbuf's divider clock when the deck leaves them out. The value
# was set so that every band's frequency matches the loaded deck's within 0.013 % at tt.
CLOCK_STAND_IN = 200e-15

# ---- start-up run ----
START_BAND   = 15
T_ENABLE     = 2e-9
T_START_RUN  = 50e-9
T_SETTLED    = 20e-9
T_NOISE      = 20e-12
R_TANK       = 230.0
BOLTZMANN    = 1.380649e-23

# ---- comparator ramps, centred on the thresholds as shares of vdd ----
VCOMP_HIGH   = 0.703
VCOMP_LOW    = 0.294
# Ramps of 45 mV with 10 ns holds left a mismatch sample without its falling crossing at slow and fast.
RAMP_HALF    = 0.06
RAMP_RATE    = 2e6          # at 4e6 vtune lags too far behind its source for the down ramp to switch
T_RAMP_HOLD  = 20e-9
F_REF        = 125e6
VCOMP_SEEDS  = range(1, 6)

# ---- runs side by side ----
# The run through the bands is split in two halves, each from its own operating point, as the model stage's is
# (benches/blocks.py), so that the bench's longest run is half as long; every run waits for a core of its own.
HALVES       = {"vco_low": range(0, 8), "vco_high": range(8, 16)}
RUNS_AT_ONCE = 3


def schedule(settle=T_SETTLE, bands=BANDS):
    """Plateaus of the run through the bands as (band, vtune, start, stop) and the PWL points."""
    plateaus = []
    bits = {bit: [(0.0, 0.0)] for bit in range(4)}
    tune = [(0.0, VTUNE[0])]
    time = T_START
    for band in bands:
        for bit in range(4):
            level = (band >> bit) & 1
            bits[bit] += [(time, bits[bit][-1][1]), (time + T_EDGE, level)]
        tune += [(time, tune[-1][1]), (time + T_EDGE, VTUNE[0])]
        time += T_BAND_8 if band == 8 else T_BAND
        sequence = VTUNE[:4] + [VTUNE_STEP] + VTUNE[4:] if band == STEP_BAND else VTUNE
        for vtune in sequence:
            tune += [(time, tune[-1][1]), (time + T_EDGE, vtune)]
            plateaus.append((band, vtune, time + settle, time + settle + T_MEASURE))
            time += settle + T_MEASURE
    return plateaus, bits, tune, time


def pwl(points, scale=""):
    body = " ".join(f"{t:.4e} {{{v}{scale}}}" if scale else f"{t:.4e} {v}" for t, v in points)
    return f"pwl({body})"


def bias_lines(loads):
    lines = [
        "* bias",
        "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
    ]
    return lines + [f"r{name} {name} 0 10k" for name in loads]


def deck(header, netlist, folder, bits, tune, stop, vdd, next_stages=True):
    """The tuning transient; without next_stages, vbuf drives capacitors in place of the drawn cells."""
    loads = ["ib_div2", "ib_div3", "ib_div4", "ib_dcc", "ib_vcomp"]
    if not next_stages:
        loads += ["ib_div1", "ib_retime", "ib_outbuf"]
    lines = [
        "* vco tuning bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil_pi.sp'}",
        "",
        "* supplies, the tank current on its own source",
        "vvco vdd_vco 0 {vdd}",
        "vvbuf vdd_buf 0 {vdd}",
        "vvdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "",
    ] + bias_lines(loads) + [
        "",
        "* band and tuning inputs",
    ]
    for bit in range(4):
        lines += [f"vb{bit} b{bit}_src 0 {pwl(bits[bit], '*vdd')}", f"rb{bit} b{bit}_src b{bit} 1k"]
    lines += [
        f"vt vtune 0 {pwl(tune)}",
        "",
        "* oscillator and tank",
        "xcoil tank_p tank_n vdd_vco coil_pi",
        "xvco vdd_vco 0 en ib_vco vtune b0 b1 b2 b3 tank_p tank_n vco",
        "xvbuf vdd_buf 0 ib_vbuf tank_p tank_n div_p div_n out_p out_n vbuf",
        "",
    ]
    if next_stages:
        lines += [
            "* next stages, cell 1 with its modin held active at the rails as in mmd",
            "xdiv vdd 0 ib_div1 div_p div_n 0 vdd 0 dout_p dout_n dmod_p dmod_n div23_first",
            f"cdo1 dout_p 0 {CELL2_CLOCK}",
            f"cdo2 dout_n 0 {CELL2_CLOCK}",
        ]
        lines += [f"xw{net} {net} 0 cparasitic c={clock.CELL1_OUT_WIRE}" for net in ("dout_p", "dout_n")]
        lines += [f"xw{net} {net} 0 cparasitic c={clock.CELL1_MOD_WIRE}" for net in ("dmod_p", "dmod_n")]
        lines += [f"xw{net} {net} 0 cparasitic c={clock.CELL1_CLK_WIRE}" for net in ("div_p", "div_n")]
        lines += [
            "",
            "xret vdd 0 ib_retime dmod_p dmod_n div_p div_n div_clk retime",
            f"cq div_clk 0 {PFD_INPUT}",
            "",
            "vthr vthr_src 0 {vdd/2}",
            "rthr vthr_src vthr 10k",
            "cthr vthr 0 1p",
            "xout vdd 0 ib_outbuf out_p out_n vthr clk_out outbuf",
            f"cout clk_out 0 {CLOCK_OUT}",
        ]
    else:
        lines += [
            "* next stages as capacitance",
            f"cdp div_p 0 {CLOCK_STAND_IN}",
            f"cdn div_n 0 {CLOCK_STAND_IN}",
            f"cop out_p 0 {CLOCK_OUT / 4}",
            f"con out_n 0 {CLOCK_OUT / 4}",
        ]

    # A small offset held on the tank during the operating point starts the oscillator at time zero.
    lines += [
        "",
        f".ic v(tank_p)={vdd + 0.004:.4f} v(tank_n)={vdd - 0.004:.4f}",
        hbt_nodeset("xvco"),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tank_p) v(tank_n) v(div_p) v(div_n) v(out_p) v(out_n) i(vt) i(vvco) i(vvbuf)",
        f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}",
        f"wrdata {folder / 'vco_wave.txt'} v(tank_p) v(tank_n) v(div_p) v(div_n) v(out_p) v(out_n) "
        "i(vt) i(vvco) i(vvbuf)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, folder, vdd, temp):
    """Band START_BAND from the oscillator's en, with the tank's own thermal noise as the only kick."""
    sigma = math.sqrt(4 * BOLTZMANN * (temp + 273.15) / R_TANK / (2 * T_NOISE))
    lines = [
        "* vco start-up bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coil_pi.sp'}",
        "",
        "vvdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vosc osc_src 0 pwl(0 0 {T_ENABLE:.4e} 0 {T_ENABLE + T_EDGE:.4e} {{vdd}})",
        "rosc osc_src en_osc 1k",
        "",
    ] + bias_lines(["ib_div1", "ib_div2", "ib_div3", "ib_div4", "ib_retime", "ib_outbuf", "ib_dcc", "ib_vcomp"]) + [
        "",
    ]
    for bit in range(4):
        lines += [f"vb{bit} b{bit}_src 0 {{{(START_BAND >> bit) & 1}*vdd}}", f"rb{bit} b{bit}_src b{bit} 1k"]
    lines += [
        f"vt vtune 0 {MID}",
        "",
        "xcoil tank_p tank_n vdd coil_pi",
        "xvco vdd 0 en_osc ib_vco vtune b0 b1 b2 b3 tank_p tank_n vco",
        "xvbuf vdd 0 ib_vbuf tank_p tank_n div_p div_n out_p out_n vbuf",
        "",
        "* the clock gates of div23_first and retime as capacitance, which is all the tank sees of them",
        f"cdp div_p 0 {CLOCK_GATES}",
        f"cdn div_n 0 {CLOCK_GATES}",
        f"cop out_p 0 {CLOCK_OUT / 4}",
        f"con out_n 0 {CLOCK_OUT / 4}",
        "",
        "* tank noise current, 4kT/R over the step's bandwidth, seeded by the run",
        f"inoise tank_p tank_n dc 0 trrandom(2 {T_NOISE:.3e} 0 {sigma:.4e} 0)",
        "",
        hbt_nodeset("xvco"),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tank_p) v(tank_n) v(en_osc)",
        f"tran 10p {T_START_RUN:.4e} 0 10p",
        f"wrdata {folder / 'start_wave.txt'} v(tank_p) v(tank_n) v(en_osc)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    if "_mismatch" in text:
        sys.exit("vco: the corner's header already has mismatch sections")
    sections = ("mos", "res", "cap", "hbt")
    lines, switched = [], 0
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S+\s+)((\w+?)_\w+)$", line.strip())
        if match and match.group(3) in sections:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            switched += 1
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
    if switched != 5 or seeds != 1:
        sys.exit(f"vco: header has {switched} model sections and {seeds} seeds, expected 5 and 1")
    return text


def ramp_schedule(vdd):
    """vtune up and down through each threshold, with the windows that hold each pair of ramps."""
    points = []
    windows = {}
    time = 0.0
    for name, share in (("low", VCOMP_LOW), ("high", VCOMP_HIGH)):
        bottom = share * vdd - RAMP_HALF
        top = share * vdd + RAMP_HALF
        duration = (top - bottom) / RAMP_RATE
        start = time
        points += [(time, bottom), (time + T_RAMP_HOLD, bottom)]
        time += T_RAMP_HOLD
        points += [(time + duration, top), (time + duration + T_RAMP_HOLD, top)]
        time += duration + T_RAMP_HOLD
        points += [(time + duration, bottom)]
        time += duration
        windows[name] = (start, time)
        time += T_EDGE
    return points, windows, time


def vcomp_deck(header, netlist, folder, tag, points, stop):
    lines = [
        f"* vcomp threshold bench, {tag}",
        f".include {header}",
        f".include {netlist}",
        "",
        "vvdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "",
    ] + bias_lines(["ib_vco", "ib_vbuf", "ib_div1", "ib_div2", "ib_div3", "ib_div4", "ib_retime", "ib_outbuf", "ib_dcc"]) + [
        "",
        "* reference clock, a sine squared by kit inverters",
        f"vref ref_src 0 sin({{vdd/2}} {{vdd/2}} {F_REF:.6g})",
        "rref ref_src ref_in 1k",
        "xref1 ref_mid ref_in vdd 0 sg13g2_inv_1",
        "xref2 ref_clk ref_mid vdd 0 sg13g2_inv_1",
        "",
        "* vtune through the filter's series resistor",
        f"vt vt_src 0 {pwl(points)}",
        "rt vt_src vtune 20k",
        "ct vtune 0 0.5p",
        "",
        "xvc vdd 0 en ib_vcomp vtune ref_clk hi lo vcomp",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vtune) v(xvc.dh) v(xvc.dl)",
        f"tran 20p {stop:.4e} 0 50p",
        f"wrdata {folder / f'vcomp_{tag}.txt'} v(vtune) v(xvc.dh) v(xvc.dl)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name):
    """Run the deck NAME.sp; returns the processor seconds of its ngspice process."""
    code, log, seconds = ngspice(folder, f"{name}.sp")
    (folder / f"{name}.log").write_text(log)
    if code != 0:
        sys.exit(f"vco: ngspice exited with {code}, see {folder / (name + '.log')}")
    return seconds


def thresholds(folder, header_text, netlist, vdd, tag, seed=None):
    """vcomp's (low, high) thresholds from one run, nominal or at a mismatch seed."""
    text = header_text if seed is None else mismatch_header(header_text, seed)
    header = folder / f"header_{tag}.spice"
    header.write_text(text)
    points, windows, stop = ramp_schedule(vdd)
    (folder / f"vcomp_{tag}.sp").write_text(vcomp_deck(header, netlist, folder, tag, points, stop))
    simulate(folder, f"vcomp_{tag}")
    wave = bench_read_wave("vco", folder / f"vcomp_{tag}.txt", 4)
    if wave[-1, 0] < 0.999 * stop:
        sys.exit(f"vco: vcomp run {tag} stopped at {wave[-1, 0]:.3e} s of {stop:.3e} s")
    time, vtune, high_out, low_out = wave.T
    try:
        low = tuning.threshold(time, vtune, vdd - low_out, vdd / 2, *windows["low"])
        high = tuning.threshold(time, vtune, high_out, vdd / 2, *windows["high"])
    except ValueError as error:
        sys.exit(f"vco: vcomp run {tag} gives no threshold ({error})")
    return low, high


def read_wave(path):
    return bench_read_wave("vco", path, 10)


def tuning_half(folder, name, bands, header, netlist, vdd):
    """One half of the run through the bands: (plateaus, wave, processor seconds), its waveform in NAME_wave.txt."""
    plateaus, bits, tune, stop = schedule(BENCH_SETTLE, bands)
    text = deck(header, netlist, folder, bits, tune, stop, vdd)
    (folder / f"{name}.sp").write_text(text.replace("vco_wave.txt", f"{name}_wave.txt"))
    cpu = simulate(folder, name)
    print(f"vco: {name} {cpu:.1f} CPU s for {stop * 1e9:.0f} ns, {cpu / (stop * 1e9):.3f} s/ns", file=sys.stderr)
    wave = read_wave(folder / f"{name}_wave.txt")
    if wave[-1, 0] < 0.999 * stop:
        sys.exit(f"vco: {name} stopped at {wave[-1, 0]:.3e} s of {stop:.3e} s")
    return plateaus, wave, cpu


def start_run(folder, header, netlist, vdd, temp):
    """Time from enable to the tank's settled swing, from the start-up run."""
    (folder / "start.sp").write_text(start_deck(header, netlist, folder, vdd, temp))
    simulate(folder, "start")
    start_wave = bench_read_wave("vco", folder / "start_wave.txt", 4)
    if start_wave[-1, 0] < 0.999 * T_START_RUN:
        sys.exit(f"vco: start-up run stopped at {start_wave[-1, 0]:.3e} s")
    enable = tuning.crossings(start_wave[:, 0], start_wave[:, 3], vdd / 2)
    if enable.size != 1:
        sys.exit(f"vco: en crosses vdd / 2 {enable.size} times in the start-up run")
    try:
        return swing.start_time(start_wave[:, 0], start_wave[:, 1] - start_wave[:, 2], enable[0],
                                T_START_RUN - T_SETTLED)
    except ValueError as error:
        sys.exit(f"vco: oscillator does not start ({error})")


def side_by_side(jobs):
    """{name: result} of jobs run in threads, at most RUNS_AT_ONCE at a time, in the order given (longest first);
    each simulator waits for a core of its own (nermash/bench.py).
    """
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()

    # ---- simulation: both halves of the band run, the start-up run and the comparator's runs ----
    jobs = {name: (lambda name=name, bands=bands: tuning_half(folder, name, bands, header, netlist, vdd))
            for name, bands in HALVES.items()}
    jobs["start"] = lambda: start_run(folder, header, netlist, vdd, temp)
    jobs["nominal"] = lambda: thresholds(folder, header_text, netlist, vdd, "nominal")
    for seed in VCOMP_SEEDS:
        jobs[f"seed{seed}"] = lambda seed=seed: thresholds(folder, header_text, netlist, vdd, f"seed{seed}", seed)
    runs = side_by_side(jobs)

    # ---- frequency of every plateau, and the swings and supply currents of each half ----
    freq, tank_pp, swings, high_level, power = {}, [], [], 0.0, {"vco": [], "vbuf": [], "span": []}
    for name in HALVES:
        plateaus, wave, _ = runs[name]
        time = wave[:, 0]
        tank = wave[:, 1] - wave[:, 2]
        for band, vtune, start, end in plateaus:
            if vtune not in VTUNE:
                continue
            try:
                freq[band, vtune] = tuning.frequency(time, tank, start, end, min_cycles=3)
            except ValueError as error:
                sys.exit(f"vco: band {band} at vtune {vtune} V does not oscillate ({error})")

        # capacitance on vtune, over the step on its step band
        if STEP_BAND in HALVES[name]:
            charge = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:, 7] + wave[:-1, 7]) * np.diff(time))))
            edges = tuning.crossings(time, tank)
            (_, _, s0, e0), (_, _, s1, e1) = [p for p in plateaus if p[0] == STEP_BAND and p[1] in (MID, VTUNE_STEP)]
            q0 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s0) & (edges <= e0)])
            q1 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s1) & (edges <= e1)])
            cvtune = abs(q1 - q0) / (VTUNE_STEP - MID)

        measured = [(band, start, end) for band, vtune, start, end in plateaus if vtune in VTUNE]
        windows = [(start, end) for _, start, end in measured]
        try:
            tank_pp += [swing.side_swing(time, tank, tank, start, end) for start, end in windows]
            ck, _, ck_window = swing.least_side_swing(time, [wave[:, 3], wave[:, 4]], tank, windows)
            out, _, _ = swing.least_side_swing(time, [wave[:, 5], wave[:, 6]], tank, windows)
        except ValueError as error:
            sys.exit(f"vco: swing not measured ({error})")
        swings.append((ck, measured[ck_window][0], out))
        high_level = max(high_level, max(wave[(time >= start) & (time <= end), 3:7].max() for start, end in windows))
        settled = time >= T_START
        span = time[settled][-1] - time[settled][0]
        power["vco"].append(-vdd * np.trapezoid(wave[settled, 8], time[settled]))
        power["vbuf"].append(-vdd * np.trapezoid(wave[settled, 9], time[settled]))
        power["span"].append(span)

    curves = {band: (np.array(VTUNE), np.array([freq[band, v] for v in VTUNE])) for band in BANDS}
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "f_ghz"])
        for band in BANDS:
            for vtune in VTUNE:
                writer.writerow([band, vtune, f"{freq[band, vtune] / 1e9:.6f}"])
    ck_swing, ck_band, _ = min(swings)
    out_swing = min(out for _, _, out in swings)
    power_vco = sum(power["vco"]) / sum(power["span"])
    power_vbuf = sum(power["vbuf"]) / sum(power["span"])
    osc_start = runs["start"]

    # ---- comparator thresholds, nominal and mismatch ----
    vcomp_low, vcomp_high = runs["nominal"]
    offsets = []
    for seed in VCOMP_SEEDS:
        low, upper = runs[f"seed{seed}"]
        offsets += [abs(low - vcomp_low), abs(upper - vcomp_high)]
    offset = max(offsets)
    window = (vcomp_low + offset, vcomp_high - offset)

    # ---- figures ----
    every = np.array(list(freq.values()))
    overlap, _ = tuning.least_overlap(curves, MID)
    try:
        inside, inside_band = tuning.least_overlap(curves, MID, window)
    except ValueError as error:
        sys.exit(f"vco: overlap inside vcomp's window not measured ({error})")
    gains = [tuning.kvco(*curves[band], KVCO_LOW, KVCO_HIGH) for band in BANDS]
    spread = max(tuning.kvco_spread(*curves[band], KVCO_LOW, KVCO_HIGH) for band in BANDS)

    print(f"fmin_ghz = {every.min() / 1e9:.5f}")
    print(f"fmax_ghz = {every.max() / 1e9:.5f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"window_overlap_pct = {inside:.2f}")
    print(f"window_overlap_band = {inside_band}")
    print(f"vcomp_low_v = {vcomp_low:.4f}")
    print(f"vcomp_high_v = {vcomp_high:.4f}")
    print(f"vcomp_offset_mv = {offset * 1e3:.2f}")
    for band in BANDS:
        print(f"kvco_b{band:02d} = {gains[band] / 1e6:.2f}")
    print(f"kvco_spread_pct = {spread:.2f}")
    print(f"cvtune_ff = {cvtune * 1e15:.1f}")
    for band in BANDS:
        print(f"f06_b{band:02d} = {freq[band, MID] / 1e9:.5f}")
    print(f"tank_swing_min_vpp = {min(tank_pp):.3f}")
    print(f"tank_swing_max_vpp = {max(tank_pp):.3f}")
    print(f"vbuf_ck_swing_v = {ck_swing:.3f}")
    print(f"vbuf_ck_swing_band = {ck_band}")
    print(f"vbuf_out_swing_v = {out_swing:.3f}")
    print(f"vbuf_high_v = {high_level:.3f}")
    print(f"osc_start_s = {osc_start:.4e}")
    print(f"p_vco_mw = {power_vco * 1e3:.2f}")
    print(f"p_vbuf_mw = {power_vbuf * 1e3:.2f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
