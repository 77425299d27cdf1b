#!/usr/bin/env python3
# ============================================================================
# mmd.py  divider count with p alternating 0111 and 1000
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import count  # noqa: E402
from nermash.bench import has_cell  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402


def env(name):
    return bench_env("mmd", name)


# ---- oscillator stand-in ----
F_OSC      = 3.075e9
TANK_AMP   = 0.35
SOURCE_RES = 100.0
CLOCK_AMP  = 0.2

# ---- run, seconds ----
T_RESET    = 4e-9
T_START    = 10e-9
PERIODS    = 40
MEAN_RATIO = 23.5

# A count needs the edges resolved, not a period to 1e-4, so 20 steps a cycle keep the run short.
T_STEP     = 1 / F_OSC / 20

# ---- next-stage loads ----
C_P_WIRE   = 10e-15
C_Q_WIRE   = 20e-15
C_VBUF_OUT = 20e-15

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WAVES = ["v(div_p)", "v(div_n)", "v(mod_p)", "v(mod_n)", "v(q)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
         "v(xmmd.m4_p)", "v(xmmd.m4_n)", "i(vdiv)"]




def deck(header, netlist, folder, stop, real):
    lines = [
        "* mmd count bench",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice' / 'mmd.sp'}",
        "",
        "* supplies, divider and retime on their own source",
        "vvdd vdd 0 {vdd}",
        "vdiv vdd_div 0 {vdd}",
        "",
        "* bias",
    ]
    if real["bias"]:
        lines += [
            "ven en_src 0 {vdd}",
            "ren en_src en 1k",
            "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
        ]
        lines += [f"r{name} {name} 0 10k" for name in ("ib_vco", "ib_outbuf", "ib_dcc", "ib_vcomp")]
    else:
        lines += [f"i{name} vdd {name} 50u" for name in ("ib_vbuf", "ib_div1", "ib_div2", "ib_div3", "ib_div4",
                                                          "ib_retime")]
    lines += ["", "* oscillator clock"]
    if real["vbuf"]:
        lines += [
            f"vtp tank_p_src 0 sin({{vdd}} {TANK_AMP} {F_OSC} 0 0 0)",
            f"vtn tank_n_src 0 sin({{vdd}} {TANK_AMP} {F_OSC} 0 0 180)",
            f"rtp tank_p_src tank_p {SOURCE_RES}",
            f"rtn tank_n_src tank_n {SOURCE_RES}",
            "xvbuf vdd 0 ib_vbuf tank_p tank_n div_p div_n out_p out_n vbuf",
            f"cop out_p 0 {C_VBUF_OUT}",
            f"con out_n 0 {C_VBUF_OUT}",
        ]
    else:
        lines += [
            f"vcp clk_p_src 0 sin({{vdd-{CLOCK_AMP}}} {CLOCK_AMP} {F_OSC} 0 0 0)",
            f"vcn clk_n_src 0 sin({{vdd-{CLOCK_AMP}}} {CLOCK_AMP} {F_OSC} 0 0 180)",
            f"rcp clk_p_src div_p {SOURCE_RES}",
            f"rcn clk_n_src div_n {SOURCE_RES}",
        ]
    lines += [
        "",
        "* divider and retime",
        "xmmd vdd_div 0 ib_div1 ib_div2 ib_div3 ib_div4 div_p div_n p0 p1 p2 p3 mod_p mod_n mmd",
        "xret vdd_div 0 ib_retime mod_p mod_n div_p div_n q retime",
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
        f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}",
        f"wrdata {folder / 'mmd_wave.txt'} " + " ".join(WAVES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return bench_read_wave("mmd", path, len(WAVES) + 1)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    real = {name: has_cell(netlist, name) for name in ("bias", "vbuf")}
    for name in ("div23_first", "div23", "retime"):
        if not has_cell(netlist, name):
            sys.exit(f"mmd: {name} is not in the netlist")
    print("mmd: bias from " + ("the bias cell" if real["bias"] else "bench current sources of 50 uA"),
          file=sys.stderr)
    print("mmd: clock from " + ("vbuf, driven by a sine tank stand-in" if real["vbuf"]
                                else "a resistive CML-like sine source"), file=sys.stderr)
    stop = T_START + (PERIODS + 2) * MEAN_RATIO / F_OSC
    (folder / "mmd.sp").write_text(deck(header, netlist, folder, stop, real))

    # ---- simulation ----
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "mmd.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "mmd.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"mmd: ngspice exited with {run.returncode}, see {folder / 'mmd.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    wave = read_wave(folder / "mmd_wave.txt")
    time = wave[:, 0]
    if time[-1] < 0.999 * stop:
        sys.exit(f"mmd: transient stopped at {time[-1]:.3e} s of {stop:.3e} s")
    column = {name: wave[:, index + 1] for index, name in enumerate(WAVES)}

    # ---- edges ----
    clock = count.crossings(time, column["v(div_p)"] - column["v(div_n)"], 0.0)
    modout = count.crossings(time, column["v(mod_p)"] - column["v(mod_n)"], 0.0)
    output = count.crossings(time, column["v(q)"], vdd / 2)
    output = output[output > T_START]
    if len(output) < PERIODS + 1:
        sys.exit(f"mmd: {max(len(output) - 1, 0)} divider periods counted, {PERIODS} needed")

    # ---- counts against the p held at the start of each period ----
    bits = [column[f"v(p{bit})"] for bit in range(4)]
    try:
        applied = count.code_at(time, bits, output[:-1], vdd / 2, margin=0.2 * vdd)
        counts = count.cycles_between(clock, output)
    except ValueError as error:
        sys.exit(f"mmd: {error}")
    errors = count.count_errors(counts, 16 + applied)
    if set(applied) != {7, 8}:
        sys.exit(f"mmd: p took the values {sorted(set(applied))}, not 7 and 8")

    # ---- delays ----
    launch = np.searchsorted(clock, modout, side="right")
    launch = clock[launch[launch < len(clock)]]
    launch = launch[(launch > T_START) & (launch < output[-1])]
    first = np.searchsorted(output, launch)
    clk_to_q = output[first] - launch
    p_change = count.crossings(time, column["v(p3)"], vdd / 2, rising=True)
    p_change = np.concatenate((p_change, count.crossings(time, column["v(p3)"], vdd / 2, rising=False)))
    p_change = np.sort(p_change[p_change > output[0]])
    q_to_p = p_change - output[np.searchsorted(output, p_change) - 1]

    # cell 4 reads p first, one clock-to-output delay before its modout falls
    read = count.crossings(time, column["v(xmmd.m4_p)"] - column["v(xmmd.m4_n)"], 0.0, rising=False)
    following = np.searchsorted(read, p_change)
    inside = following < len(read)
    if not np.any(inside):
        sys.exit("mmd: no read of cell 4 follows a change of p")
    p_to_read = read[following[inside]] - p_change[inside]

    window = (time >= output[0]) & (time <= output[-1])
    power = -vdd * np.mean(column["i(vdiv)"][window])
    print(f"mmd: {cpu:.1f} CPU s for {stop * 1e9:.0f} ns", file=sys.stderr)
    print(f"count_errors = {errors}")
    print(f"periods = {len(counts)}")
    print(f"ratio_min = {counts.min()}")
    print(f"ratio_max = {counts.max()}")
    print(f"mmd_mw = {power * 1e3:.3f}")
    print(f"clk_to_q_ps = {clk_to_q.max() * 1e12:.1f}")
    print(f"q_to_p_ps = {q_to_p.min() * 1e12:.1f}")
    print(f"p_to_read_ps = {p_to_read.min() * 1e12:.1f}")
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")


if __name__ == "__main__":
    main()
