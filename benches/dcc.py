#!/usr/bin/env python3
# ============================================================================
# dcc.py  output duty cycle with and without correction
# ============================================================================

import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash.bench import processor_seconds, retries  # noqa: E402
from nermash import duty  # noqa: E402
from nermash.bench import has_cell, ngspice  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import read_wave as bench_read_wave  # noqa: E402


def env(name):
    return bench_env("dcc", name)


# ---- tail of the error amplifier ----
# The kit's PSP model reports vds, vdss and ids of a PMOS in its own sign, so that they read positive.
TAIL = "@n.xdcc.xmt1.nsg13_lv_pmos"
TAIL_MIRROR = "@n.xdcc.xmb3.nsg13_lv_pmos"
PROBES = ("v(clk_out)", "v(vthr)", "i(vvout)", "v(out_p)",
          f"{TAIL}[vds]", f"{TAIL}[vdss]", f"{TAIL}[ids]", f"{TAIL_MIRROR}[ids]")


# ---- clock source ----
F_CLOCK         = 3.0e9
TANK_SWING      = 0.35
TANK_SOURCE     = 100.0
CML_SWING       = 0.35
CML_SOURCE      = 436.0

# ---- loads ----
CLK_LOAD        = 100e-15
DIV_STAND_IN    = 25e-15

# ---- timing ----
# The ss process runs at 76 points every three periods, which fall at three phases of the clock. Its edges at
# clk_out are about 1.5 times slower than at tt, and that step holds the corrected duty cycle within 0.04 % of a
# run at 50 points a period, where at tt it moves it by 0.11 %. The step is keyed on the process and not on the
# corner's name, because the process sets the edges' speed. The stand-in drive keeps 50 points a period at every
# corner, because at vbuf's least swing the start of the clock in outbuf, and with it the open duty cycle and the
# loop's first error, moves with the time step.
# The slowest tail of the loop (about 120 ns at slow) is below 0.05 % of duty after 1200 periods.
T_ENABLE        = 40e-9
T_OPEN_FROM     = 20e-9
T_EDGE          = 100e-12
STEPS           = 50
STEPS_SLOW      = 76 / 3
SLOW_PROCESS    = "ss"
SETTLE_PERIODS  = 1200
MEASURE_PERIODS = 60
DRIFT_PERIODS   = 150
PERIODS         = 50
WINDOW          = 10
SETTLED_PCT     = 0.5
EDGE_LOW        = 0.4
EDGE_HIGH       = 0.6
LEAST_SPAN      = 2e-3
T_STOP          = T_ENABLE + (SETTLE_PERIODS + MEASURE_PERIODS) / F_CLOCK


def deck(header, netlist, folder, real, out_swing, process):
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
    unused = ("vco", "div1", "div2", "div3", "div4", "retime", "vcomp") + ("vbuf",) * (out_swing is not None)
    if real["bias"]:
        lines += [
            "xbias vdd 0 bias_en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc "
            "ib_vcomp bias",
        ] + [f"rib_{name} ib_{name} 0 10k" for name in unused]
    else:
        lines += [f"iib_{name} vdd ib_{name} 50u" for name in ("outbuf", "dcc") + ("vbuf",) * (out_swing is None)]

    if out_swing is None:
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
        high = f"{{vdd-{out_swing / 2}}}"
        lines += [
            "",
            "* vbuf stand-in, an open-circuit swing through vbuf's own load resistance",
            f"vcml_p out_p_src 0 sin({high} {out_swing / 2} {F_CLOCK:.6e})",
            f"vcml_n out_n_src 0 sin({high} {-out_swing / 2} {F_CLOCK:.6e})",
            f"rcml_p out_p_src out_p {CML_SOURCE}",
            f"rcml_n out_n_src out_n {CML_SOURCE}",
        ]

    step = 1 / ((STEPS_SLOW if process == SLOW_PROCESS and out_swing is None else STEPS) * F_CLOCK)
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
        f"save {' '.join(PROBES)}",
        f"tran {step:.6e} {T_STOP:.4e} 0 {step:.6e}",
        f"wrdata {folder / 'dcc_wave.txt'} {' '.join(PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return bench_read_wave("dcc", path, len(PROBES) + 1)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    real = {name: has_cell(netlist, name) for name in ("bias", "vbuf", "outbuf", "dcc")}
    if not (real["outbuf"] and real["dcc"]):
        sys.exit("dcc: outbuf or dcc is not in the netlist")
    if not real["bias"]:
        print("dcc: bias is not in the netlist, the bench stands in for it", file=sys.stderr)

    # A swing given with --at out_swing=V drives outbuf from a vbuf stand-in at that level.
    out_swing = os.environ.get("SIGNOFF_OUT_SWING")
    if out_swing:
        out_swing = float(out_swing)
    elif not real["vbuf"]:
        print("dcc: vbuf is not in the netlist, the bench stands in for it", file=sys.stderr)
        out_swing = CML_SWING
    else:
        out_swing = None
    (folder / "dcc.sp").write_text(deck(header, netlist, folder, real, out_swing, env("SIGNOFF_PROCESS")))

    # ---- simulation ----
    kit = Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    code, log, cpu = ngspice(folder, "dcc.sp", env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "dcc.log").write_text(log)
    if code != 0:
        sys.exit(f"dcc: ngspice exited with {code}, see {folder / 'dcc.log'}")
    print(f"dcc: {cpu:.0f} CPU s for {T_STOP * 1e9:.0f} ns", file=sys.stderr)

    wave = read_wave(folder / "dcc_wave.txt")
    time, clock, vthr, supply, drive, tail_vds, tail_vdsat, tail_current, mirror_current = wave.T
    if time[-1] < 0.999 * T_STOP:
        sys.exit(f"dcc: transient stopped at {time[-1]:.3e} s of {T_STOP:.3e} s")

    # ---- figures ----
    threshold = vdd / 2
    start = T_STOP - MEASURE_PERIODS / F_CLOCK
    earlier = start - DRIFT_PERIODS / F_CLOCK
    try:
        open_loop = 100 * duty.duty_or_level(time, clock, threshold, T_OPEN_FROM, T_ENABLE, PERIODS)
        closed = 100 * duty.duty_cycle(time, clock, threshold, start, T_STOP, PERIODS)
        before_drift = 100 * duty.duty_cycle(time, clock, threshold, earlier, earlier + MEASURE_PERIODS / F_CLOCK,
                                             PERIODS)
        freq = 1 / duty.period(time, clock, threshold, start, T_STOP)
        settle = duty.settling_time(time, clock, threshold, T_ENABLE, closed / 100, WINDOW, SETTLED_PCT / 100)
        rise_rate, fall_rate = duty.edge_rates(time, clock, EDGE_LOW * vdd, EDGE_HIGH * vdd, start, T_STOP)
        tail = duty.saturation_headroom(time, tail_vds, tail_vdsat, start, T_STOP)
        tail_ratio = duty.current_ratio(time, tail_current, mirror_current, start, T_STOP)
    except ValueError as error:
        sys.exit(f"dcc: {error}")
    # The settling run doubles as a slow sweep of vthr, so the duty cycle's slope against it is read from the groups
    # of WINDOW periods after en rises. A run whose vthr hardly moves gives no slope.
    try:
        slope = duty.duty_slope(time, clock, threshold, vthr, T_ENABLE, T_STOP, WINDOW, LEAST_SPAN)
    except ValueError as error:
        slope = None
        print(f"dcc: no slope against vthr, {error}", file=sys.stderr)
    if open_loop in (0.0, 100.0):
        print("dcc: clk_out does not toggle with the corrector off", file=sys.stderr)
    window = time >= start
    span = time[window][-1] - time[window][0]
    power = -vdd * np.trapezoid(supply[window], time[window]) / span
    level = np.trapezoid(vthr[window], time[window]) / span
    swing = np.ptp(drive[window])

    print(f"duty_pct = {closed:.3f}")
    print(f"duty_open_pct = {open_loop:.3f}")
    print(f"drift_pct = {closed - before_drift:.3f}")
    print(f"drift_abs_pct = {abs(closed - before_drift):.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"settle_periods = {settle * F_CLOCK:.0f}")
    print(f"dcc_mw = {power * 1e3:.3f}")
    print(f"vthr_v = {level:.4f}")
    print(f"out_swing_v = {swing:.4f}")
    print(f"f_out_ghz = {freq / 1e9:.4f}")
    print(f"clk_rise_v_per_ns = {rise_rate * 1e-9:.2f}")
    print(f"clk_fall_v_per_ns = {fall_rate * 1e-9:.2f}")
    print(f"tail_vds_v = {tail[0]:.4f}")
    print(f"tail_vdsat_v = {tail[1]:.4f}")
    print(f"tail_headroom_v = {tail[2]:.4f}")
    print(f"tail_current_ratio = {tail_ratio:.3f}")
    if slope is not None:
        print(f"duty_pct_per_mv = {slope * 100 / 1000:.4f}")
        print(f"fall_ps_per_mv = {slope / freq * 1e12 / 1000:.4f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
