#!/usr/bin/env python3
# ============================================================================
# mmd.py  divider count with p alternating 0111 and 1000
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash.bench import processor_seconds  # noqa: E402
from nermash import count  # noqa: E402
from nermash.bench import has_cell, ngspice  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402


def env(name):
    return bench_env("mmd", name)


# ---- divider clock at the design minimum ----
F_OSC      = 3.075e9
CLOCK_PP   = 0.35
CLOCK_TOL  = 0.05
C_SOURCE   = 25e-15

# The cells' input capacitance takes about 14 % of the swing through the source
# impedance, so the source is set above the minimum and the swing is read at the cells.
SOURCE_PP  = 0.41

# vbuf's divider load, which is the source impedance of the clock
SOURCE_RES = "w=3.5u l=1.2u"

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


def deck(header, netlist, folder, stop, bias_cell, f_osc=F_OSC, source_pp=SOURCE_PP):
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
        f"vcp clk_p_src 0 sin({{vdd-{source_pp / 2}}} {source_pp / 2} {f_osc} 0 0 0)",
        f"vcn clk_n_src 0 sin({{vdd-{source_pp / 2}}} {source_pp / 2} {f_osc} 0 0 180)",
        f"xrcp clk_p_src div_p 0 rppd {SOURCE_RES} m=1 b=0",
        f"xrcn clk_n_src div_n 0 rppd {SOURCE_RES} m=1 b=0",
        f"xccp div_p 0 cparasitic c={C_SOURCE}",
        f"xccn div_n 0 cparasitic c={C_SOURCE}",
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
        "xb3 p3 t vdd 0 sg13g2_buf_1",
        "xb2 p2 t vdd 0 sg13g2_inv_1",
        "xb1 p1 t vdd 0 sg13g2_inv_1",
        "xb0 p0 t vdd 0 sg13g2_inv_1",
    ]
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
        f"wrdata {folder / 'mmd_wave.txt'} " + " ".join(WAVES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return bench_read_wave("mmd", path, len(WAVES) + 1)


def measure(time, column, vdd, periods=PERIODS):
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
    if set(applied) != {7, 8}:
        raise ValueError(f"p took the values {sorted(set(applied))}, not 7 and 8")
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
    launch = launch[(launch > T_START) & (launch < output[-1])]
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


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("div23_first", "div23", "retime"):
        if not has_cell(netlist, name):
            sys.exit(f"mmd: {name} is not in the netlist")
    bias_cell = has_cell(netlist, "bias")
    print("mmd: bias from " + ("the bias cell" if bias_cell else "a bench current of k vdd / R in rppd"),
          file=sys.stderr)
    stop = T_START + (PERIODS + 2) * MEAN_RATIO / F_OSC
    (folder / "mmd.sp").write_text(deck(header, netlist, folder, stop, bias_cell))

    # ---- simulation ----
    code, log, cpu = ngspice(folder, "mmd.sp")
    (folder / "mmd.log").write_text(log)
    if code != 0:
        sys.exit(f"mmd: ngspice exited with {code}, see {folder / 'mmd.log'}")
    wave = read_wave(folder / "mmd_wave.txt")
    time = wave[:, 0]
    if time[-1] < 0.999 * stop:
        sys.exit(f"mmd: transient stopped at {time[-1]:.3e} s of {stop:.3e} s")
    column = {name: wave[:, index + 1] for index, name in enumerate(WAVES)}

    try:
        figures = measure(time, column, vdd)
    except ValueError as error:
        sys.exit(f"mmd: {error}")
    if abs(figures["clock_pp_mv"] / (CLOCK_PP * 1e3) - 1) > CLOCK_TOL:
        sys.exit(f"mmd: the cells saw {figures['clock_pp_mv']:.0f} mV of clock, not {CLOCK_PP * 1e3:.0f} mV")
    print(f"mmd: {cpu:.1f} CPU s for {stop * 1e9:.0f} ns", file=sys.stderr)
    for name, value in figures.items():
        if not isinstance(value, float):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}" if name.endswith("_mw") else f"{name} = {value:.1f}")
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {processor_seconds():.1f}")
