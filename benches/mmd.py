#!/usr/bin/env python3
# ============================================================================
# mmd.py  divider count with p alternating 0111 and 1000
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import bench  # noqa: E402
from nermash.bench import processor_seconds, retries  # noqa: E402
from nermash import clock, count, tuning  # noqa: E402
from nermash.bench import has_cell, ngspice, transient  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402
import vco  # noqa: E402


def env(name):
    return bench_env("mmd", name)


# ---- divider clock at the design minimum, nermash/clock.py ----
F_OSC      = 3.075e9
T_TRIM     = 3e-9

# ---- p patterns, as the four bits p3 to p0 while the toggle flop is low and high ----
# 0111 and 1000 give ratios 23 and 24 at the top of the range. 0100 and 1100 give 20 and 28, the
# modulator's extremes, whose short cycle leaves the least read window; they run at the highest
# frequency that the oscillator reaches on band 0 at the top of the varactor range.
PATTERNS   = {"23_24": (7, 8), "20_28": (4, 12)}
PERIODS_EXTREMES = 20
TOP_BAND   = 0
TOP_VTUNE  = 0.9

# ---- bias stand-in, k vdd / R in rppd ----
# 92.5 um of rppd carries 50 uA from 1.2 V at tt, the bias cell's value
BIAS_RES   = "w=1u l=92.5u"
BIAS_GAIN  = 1.0
BIAS_NAMES = ("ib_div1", "ib_div2", "ib_div3", "ib_div4", "ib_retime")

# ---- run, seconds ----
T_RESET    = 4e-9
T_START    = 10e-9
PERIODS    = 40
MEAN_RATIO = 23.5

# A count needs the edges resolved, not a period to 1e-4, so 20 steps a cycle keep the run short.
STEPS      = 20

# ---- next-stage loads ----
C_P_WIRE   = 10e-15
C_Q_WIRE   = 20e-15

# ---- merge of the two ratio runs ----
SUMMED     = ("count_errors", "periods")
LEAST      = ("ratio_min", "p_to_read_ps", "p_setup_ps", "p_hold_ps")
MOST       = ("ratio_max", "q_to_p_ps", "clk_to_q_ps")

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ---- cells, with the clock that each one reads p on ----
CELLS = {
    "cell1": ("div_p", "div_n", "mod_p", "mod_n"),
    "cell2": ("xmmd.o1_p", "xmmd.o1_n", "xmmd.m2_p", "xmmd.m2_n"),
    "cell3": ("xmmd.o2_p", "xmmd.o2_n", "xmmd.m3_p", "xmmd.m3_n"),
    "cell4": ("xmmd.o3_p", "xmmd.o3_n", "xmmd.m4_p", "xmmd.m4_n"),
}
SUPPLIES = {"cell1": "v.xmmd.vsup1", "cell2": "v.xmmd.vsup2", "cell3": "v.xmmd.vsup3", "cell4": "v.xmmd.vsup4",
            "retime": "vret"}

NODES = sorted({node for nets in CELLS.values() for node in nets}) + ["q", "p0", "p1", "p2", "p3"]
WAVES = [f"v({node})" for node in NODES] + [f"i({source})" for source in SUPPLIES.values()]


def p_drivers(pattern):
    """Gates that drive p3 to p0 from the toggle flop t, for one pair of codes."""
    low, high = PATTERNS[pattern]
    lines = []
    for bit in range(4):
        first, second = (low >> bit) & 1, (high >> bit) & 1
        if first == second:
            lines.append(f"xb{bit} p{bit} {'vdd' if first else '0'} vdd 0 sg13g2_buf_1")
        else:
            lines.append(f"xb{bit} p{bit} t vdd 0 sg13g2_{'buf' if second else 'inv'}_1")
    return lines


def deck(header, netlist, folder, stop, bias_cell, f_osc=F_OSC, source_pp=clock.SOURCE_PP, pattern="23_24",
         tag="mmd"):
    step = 1 / f_osc / STEPS
    lines = [
        "* mmd count bench",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice' / 'mmd.sp'}",
        "",
        "* supplies, retime on its own source",
        "vvdd vdd 0 {vdd}",
        "vret vdd vdd_ret 0",
        "",
        "* bias",
    ]
    if bias_cell:
        lines += [
            "ven en_src 0 {vdd}",
            "ren en_src en 1k",
            "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
        ]
        lines += [f"r{name} {name} 0 10k" for name in ("ib_vco", "ib_vbuf", "ib_outbuf", "ib_dcc", "ib_vcomp")]
    else:
        lines += [
            f"xbref vdd bref 0 rppd {BIAS_RES} m=1 b=0",
            "vbref bref 0 0",
        ]
        lines += [f"f{name} vdd {name} vbref {BIAS_GAIN}" for name in BIAS_NAMES]
    lines += [
        "",
        "* divider clock, a sine through the source impedance of vbuf",
    ]
    lines += clock.source_lines(f_osc, source_pp, "div_p", "div_n")
    lines += [
        "",
        "* divider and retime",
        "xmmd vdd 0 ib_div1 ib_div2 ib_div3 ib_div4 div_p div_n p0 p1 p2 p3 mod_p mod_n mmd",
        "xret vdd_ret 0 ib_retime mod_p mod_n div_p div_n q retime",
        "",
        "* loads on div_clk, a detector flop and the bridge",
        "xpfd pq pqn q pqn rst_n vdd 0 sg13g2_dfrbp_1",
        f"cq q 0 {C_Q_WIRE}",
        "",
        "* p from a toggling register, as the modulator drives it",
        f"vrst rst_src 0 pwl(0 0 {T_RESET:.3e} 0 {T_RESET + 50e-12:.3e} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "xtog t tn q tn rst_n vdd 0 sg13g2_dfrbp_1",
    ]
    lines += p_drivers(pattern)
    lines += [f"cp{bit} p{bit} 0 {C_P_WIRE}" for bit in range(4)]
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(WAVES),
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {folder / (tag + '_wave.txt')} " + " ".join(WAVES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return bench_read_wave("mmd", path, len(WAVES) + 1)


def measure(time, column, vdd, periods=PERIODS, codes=PATTERNS["23_24"]):
    """Figures of one run, or ValueError when an event is missing."""
    def differential(positive, negative, rising=True):
        return count.crossings(time, column[f"v({positive})"] - column[f"v({negative})"], 0.0, rising=rising)

    # ---- edges ----
    clock = differential("div_p", "div_n")
    output = count.crossings(time, column["v(q)"], vdd / 2)

    # q can follow its clock edge by more than a period, so an edge that ends the run has no clock edge to count to
    output = output[(output > T_START) & (output < clock[-1])]
    if len(output) < periods + 1:
        raise ValueError(f"{max(len(output) - 1, 0)} divider periods counted, {periods} needed")

    # ---- counts against the p held at the start of each period ----
    bits = [column[f"v(p{bit})"] for bit in range(4)]
    applied = count.code_at(time, bits, output[:-1], vdd / 2, margin=0.2 * vdd)
    counts = count.cycles_between(clock, output)
    if set(applied) != set(codes):
        raise ValueError(f"p took the values {sorted(set(applied))}, not {codes[0]} and {codes[1]}")
    figures = {"count_errors": count.count_errors(counts, 16 + applied), "periods": len(counts),
               "ratio_min": counts.min(), "ratio_max": counts.max()}

    # ---- reads of p by every cell ----
    # A cell reads its p bit on the clock edge that ends its modout pulse.
    read = []
    for clk_p, clk_n, mod_p, mod_n in CELLS.values():
        edges = differential(clk_p, clk_n)
        ends = differential(mod_p, mod_n, rising=False)
        read.append(count.last_before(edges, ends[ends > edges[0]]))
    read = np.sort(np.concatenate(read))

    # ---- retime ----
    modout = differential("mod_p", "mod_n")
    launch = np.searchsorted(clock, modout, side="right")
    launch = clock[launch[launch < len(clock)]]
    # The chain's first modout pulse after start-up can come before retime samples; from the edge that launched
    # the first q on, a missed pulse would also merge two periods and show as a count error.
    launch = launch[(launch > max(T_START, output[0] - 1e-9)) & (launch < output[-1])]
    if len(launch) == 0:
        raise ValueError("no modout pulse of cell 1 is sampled")
    figures["clk_to_q_ps"] = (output[np.searchsorted(output, launch)] - launch).max() * 1e12

    # ---- read window and the p path ----
    figures["p_to_read_ps"] = count.read_window(output[:-1], read) * 1e12
    change = np.sort(np.concatenate((count.crossings(time, column["v(p3)"], vdd / 2, rising=True),
                                     count.crossings(time, column["v(p3)"], vdd / 2, rising=False))))
    change = change[(change > output[0]) & (change < output[-1])]
    if len(change) < periods // 2:
        raise ValueError(f"p3 changed {len(change)} times in {periods} periods")
    launched = output[np.searchsorted(output, change) - 1]
    figures["q_to_p_ps"] = (change - launched).max() * 1e12
    figures["p_setup_ps"] = (count.first_after(read, change) - change).min() * 1e12
    figures["p_hold_ps"] = (change - count.last_before(read, change)).min() * 1e12

    # ---- clock swing at the cells, each side ----
    window = (time >= output[0]) & (time <= output[-1])
    figures["clock_pp_mv"] = min(np.ptp(column[f"v({node})"][window]) for node in ("div_p", "div_n")) * 1e3

    # ---- supply power of each cell ----
    for name, source in SUPPLIES.items():
        figures[f"{name}_mw"] = vdd * np.mean(column[f"i({source})"][window]) * 1e3
    figures["mmd_mw"] = sum(figures[f"{name}_mw"] for name in SUPPLIES)
    return figures


def simulate(folder, text, tag, stop):
    return transient("mmd", folder, tag, text, WAVES, stop)


def cells_swing(time, column, start):
    return min(np.ptp(column[f"v({node})"][time >= start]) for node in ("div_p", "div_n"))


def counted(header, netlist, folder, bias_cell, vdd, f_osc, pattern, periods):
    """Figures and processor seconds of one counted run, its source trimmed to the design minimum first."""
    tag = f"mmd_{pattern}"
    time, column, cpu = simulate(folder, deck(header, netlist, folder, T_TRIM, bias_cell, f_osc, clock.SOURCE_PP,
                                              pattern, tag + "_trim"), tag + "_trim", T_TRIM)
    source_pp = clock.trimmed(clock.SOURCE_PP, cells_swing(time, column, T_TRIM / 2))

    stop = T_START + (periods + 2) * (16 + np.mean(PATTERNS[pattern])) / f_osc
    time, column, used = simulate(folder, deck(header, netlist, folder, stop, bias_cell, f_osc, source_pp, pattern,
                                               tag), tag, stop)
    cpu += used
    try:
        figures = measure(time, column, vdd, periods, PATTERNS[pattern])
    except ValueError as error:
        sys.exit(f"mmd: {error} (ratios {pattern.replace('_', ' and ')}, {f_osc / 1e9:.3f} GHz)")
    if clock.off_target(figures["clock_pp_mv"] / 1e3):
        sys.exit(f"mmd: the cells saw {figures['clock_pp_mv']:.0f} mV of clock, not "
                 f"{clock.DESIGN_MIN_PP * 1e3:.0f} mV (ratios {pattern.replace('_', ' and ')})")
    figures["source_pp_mv"] = source_pp * 1e3
    print(f"mmd: ratios {pattern.replace('_', ' and ')} at {f_osc / 1e9:.4f} GHz, {cpu:.1f} CPU s for "
          f"{stop * 1e9:.0f} ns", file=sys.stderr)
    return figures, cpu, stop


def top_frequency(header, netlist, folder, vdd):
    """Highest oscillator frequency of band TOP_BAND over the varactor range, and the run's processor seconds."""
    plateaus, bits, tune, stop = vco.schedule(vco.BENCH_SETTLE, bands=[TOP_BAND])
    (folder / "top.sp").write_text(vco.deck(header, netlist, folder, bits, tune, stop, vdd))
    code, log, cpu = ngspice(folder, "top.sp")
    (folder / "top.log").write_text(log)
    if code != 0:
        sys.exit(f"mmd: ngspice exited with {code}, see {folder / 'top.log'}")
    wave = vco.read_wave(folder / "vco_wave.txt")
    if wave[-1, 0] < 0.999 * stop:
        sys.exit(f"mmd: the oscillator run stopped at {wave[-1, 0]:.3e} s of {stop:.3e} s")
    tank = wave[:, 1] - wave[:, 2]
    found = {}
    for band, vtune, start, end in plateaus:
        try:
            found[vtune] = tuning.frequency(wave[:, 0], tank, start, end, min_cycles=3)
        except ValueError as error:
            sys.exit(f"mmd: band {band} at vtune {vtune} V does not oscillate ({error})")
    if TOP_VTUNE not in found:
        sys.exit(f"mmd: the oscillator run has no plateau at {TOP_VTUNE} V")
    return max(found.values()), cpu


def merge(middle, extremes):
    """Figures of both ratio runs: counts summed, p timing and ratios at their worst, the rest from middle."""
    for pattern, figures in (("23 and 24", middle), ("20 and 28", extremes)):
        for name in SUMMED + LEAST + MOST:
            value = figures.get(name)
            number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
            if not (number and np.isfinite(value)):
                raise ValueError(f"the run of ratios {pattern} has no {name} ({value!r})")

    merged = dict(middle)
    merged["p_to_read_23_24_ps"] = middle["p_to_read_ps"]
    merged["p_to_read_20_28_ps"] = extremes["p_to_read_ps"]
    for name in SUMMED:
        merged[name] = middle[name] + extremes[name]
    for name in LEAST:
        merged[name] = min(middle[name], extremes[name])
    for name in MOST:
        merged[name] = max(middle[name], extremes[name])
    return merged


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("div23_first", "div23", "retime", "vco", "vbuf", "outbuf"):
        if not has_cell(netlist, name):
            sys.exit(f"mmd: {name} is not in the netlist")
    bias_cell = has_cell(netlist, "bias")
    print("mmd: bias from " + ("the bias cell" if bias_cell else "a bench current of k vdd / R in rppd"),
          file=sys.stderr)

    # ---- ratios 23 and 24 beside the oscillator's top, then 20 and 28 there ----
    with ThreadPoolExecutor(max_workers=2) as pool:
        middle = pool.submit(counted, header, netlist, folder, bias_cell, vdd, F_OSC, "23_24", PERIODS)
        top, top_cpu = top_frequency(header, netlist, folder, vdd)
        extremes, extremes_cpu, _ = counted(header, netlist, folder, bias_cell, vdd, top, "20_28",
                                            PERIODS_EXTREMES)
        figures, cpu, stop = middle.result()
    print(f"mmd: oscillator top {top / 1e9:.4f} GHz on band {TOP_BAND} at {TOP_VTUNE} V, {top_cpu:.1f} CPU s",
          file=sys.stderr)

    # ---- figures ----
    # count_errors and the p timing hold over both runs; the rest belong to ratios 23 and 24 at F_OSC
    try:
        figures = merge(figures, extremes)
    except ValueError as error:
        sys.exit(f"mmd: {error}")
    figures["f_top_ghz"] = top / 1e9
    for name, value in figures.items():
        if not isinstance(value, float):
            print(f"{name} = {value}")
        elif name.endswith("_mw") or name.endswith("_ghz"):
            print(f"{name} = {value:.{4 if name.endswith('_ghz') else 2}f}")
        else:
            print(f"{name} = {value:.1f}")
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
