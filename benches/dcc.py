#!/usr/bin/env python3
# ============================================================================
# dcc.py  output duty cycle with and without correction
# ============================================================================

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import duty  # noqa: E402
from nermash.bench import has_cell  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402


def env(name):
    return bench_env("dcc", name)


# ---- clock source ----
F_CLOCK      = 3.0e9
TANK_SWING   = 0.35
TANK_SOURCE  = 100.0
CML_SWING    = 0.35
CML_SOURCE   = 400.0

# ---- loads ----
CLK_LOAD     = 100e-15
DIV_STAND_IN = 25e-15

# ---- timing, seconds ----
T_ENABLE     = 40e-9
T_OPEN_FROM  = 20e-9
T_STOP       = 300e-9
T_MEASURE    = 20e-9
T_EDGE       = 100e-12
T_STEP       = 4e-12
WINDOW       = 10
T_DRIFT      = 50e-9
SETTLED_PCT  = 0.5
PERIODS      = 50




def deck(header, netlist, folder, real):
    lines = [
        "* dcc bench, outbuf and dcc closed around vbuf",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, outbuf and dcc on their own source for power",
        "vvdd vdd 0 {vdd}",
        "vvout vdd_out 0 {vdd}",
        "vbias_en bias_en_src 0 {vdd}",
        "rbias_en bias_en_src bias_en 1k",
        f"vdcc_en dcc_en_src 0 pwl(0 0 {T_ENABLE:.4e} 0 {T_ENABLE + T_EDGE:.4e} {{vdd}})",
        "rdcc_en dcc_en_src dcc_en 1k",
        "",
        "* bias",
    ]
    if real["bias"]:
        lines += [
            "xbias vdd 0 bias_en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc "
            "ib_vcomp bias",
        ] + [f"rib_{name} ib_{name} 0 10k" for name in ("vco", "div1", "div2", "div3", "div4", "retime", "vcomp")]
    else:
        lines += [f"iib_{name} vdd ib_{name} 50u" for name in ("vbuf", "outbuf", "dcc")]

    if real["vbuf"]:
        lines += [
            "",
            "* tank stand-in, a sine at the centre-tap level through the tank's parallel resistance",
            f"vtank_p tank_p_src 0 sin({{vdd}} {TANK_SWING} {F_CLOCK:.6e})",
            f"vtank_n tank_n_src 0 sin({{vdd}} {-TANK_SWING} {F_CLOCK:.6e})",
            f"rtank_p tank_p_src tank_p {TANK_SOURCE}",
            f"rtank_n tank_n_src tank_n {TANK_SOURCE}",
            "xvbuf vdd 0 ib_vbuf tank_p tank_n div_p div_n out_p out_n vbuf",
            f"cdiv_p div_p 0 {DIV_STAND_IN:.3e}",
            f"cdiv_n div_n 0 {DIV_STAND_IN:.3e}",
        ]
    else:
        high = f"{{vdd-{CML_SWING / 2}}}"
        lines += [
            "",
            "* CML-like source in place of vbuf",
            f"vcml_p out_p_src 0 sin({high} {CML_SWING / 2} {F_CLOCK:.6e})",
            f"vcml_n out_n_src 0 sin({high} {-CML_SWING / 2} {F_CLOCK:.6e})",
            f"rcml_p out_p_src out_p {CML_SOURCE}",
            f"rcml_n out_n_src out_n {CML_SOURCE}",
        ]

    lines += [
        "",
        "* output and corrector",
        "xout vdd_out 0 ib_outbuf out_p out_n vthr clk_out outbuf",
        "xdcc vdd_out 0 dcc_en ib_dcc clk_out vthr dcc",
        f"cload clk_out 0 {CLK_LOAD:.3e}",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_out) v(vthr) i(vvout)",
        f"tran {T_STEP:.3e} {T_STOP:.4e} 0 {T_STEP:.3e}",
        f"wrdata {folder / 'dcc_wave.txt'} v(clk_out) v(vthr) i(vvout)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return bench_read_wave("dcc", path, 4)


def settling(time, clock, threshold, start, final):
    """First time after start from which every window of WINDOW periods stays within SETTLED_PCT of final."""
    rising, _ = duty.crossings(time, clock, threshold)
    rising = rising[rising >= start]
    edges = rising[::WINDOW]
    settled = None
    for begin, end in zip(edges[:-1], edges[1:]):
        value = 100 * duty.duty_cycle(time, clock, threshold, begin, end, WINDOW)
        if abs(value - final) > SETTLED_PCT:
            settled = None
        elif settled is None:
            settled = begin
    if settled is None:
        raise ValueError("duty cycle never settles")
    return settled - start


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    real = {name: has_cell(netlist, name) for name in ("bias", "vbuf", "outbuf", "dcc")}
    if not (real["outbuf"] and real["dcc"]):
        sys.exit("dcc: outbuf or dcc is not in the netlist")
    for name in ("bias", "vbuf"):
        if not real[name]:
            print(f"dcc: {name} is not in the netlist, the bench stands in for it", file=sys.stderr)
    (folder / "dcc.sp").write_text(deck(header, netlist, folder, real))

    # ---- simulation ----
    kit = Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "dcc.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "dcc.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"dcc: ngspice exited with {run.returncode}, see {folder / 'dcc.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"dcc: {cpu:.0f} CPU s for {T_STOP * 1e9:.0f} ns", file=sys.stderr)

    wave = read_wave(folder / "dcc_wave.txt")
    time, clock, vthr, supply = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    if time[-1] < 0.999 * T_STOP:
        sys.exit(f"dcc: transient stopped at {time[-1]:.3e} s of {T_STOP:.3e} s")

    # ---- figures ----
    threshold = vdd / 2
    start = T_STOP - T_MEASURE
    try:
        open_loop = 100 * duty.duty_or_level(time, clock, threshold, T_OPEN_FROM, T_ENABLE, PERIODS)
        closed = 100 * duty.duty_cycle(time, clock, threshold, start, T_STOP, PERIODS)
        freq = 1 / duty.period(time, clock, threshold, start, T_STOP)
        settle = settling(time, clock, threshold, T_ENABLE, closed)
        earlier = 100 * duty.duty_cycle(time, clock, threshold, start - T_DRIFT, T_STOP - T_DRIFT, PERIODS)
    except ValueError as error:
        sys.exit(f"dcc: {error}")
    if open_loop in (0.0, 100.0):
        print("dcc: clk_out does not toggle with the corrector off", file=sys.stderr)
    window = time >= start
    span = time[window][-1] - time[window][0]
    power = -vdd * np.trapezoid(supply[window], time[window]) / span
    level = np.trapezoid(vthr[window], time[window]) / span

    print(f"duty_pct = {closed:.3f}")
    print(f"duty_open_pct = {open_loop:.3f}")
    print(f"dcc_mw = {power * 1e3:.3f}")
    print(f"vthr_v = {level:.4f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"drift_pct = {closed - earlier:.3f}")
    print(f"f_out_ghz = {freq / 1e9:.4f}")


if __name__ == "__main__":
    main()
