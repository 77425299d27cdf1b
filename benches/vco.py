#!/usr/bin/env python3
# ============================================================================
# vco.py  tuning curves of all oscillator bands
# ============================================================================

import csv
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import tuning  # noqa: E402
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
T_START    = 3e-9
T_BAND     = 2e-9
T_SETTLE   = 0.8e-9
T_MEASURE  = 1.6e-9
T_EDGE     = 50e-12
T_STEP     = 6e-12

# ---- loads beyond the next stages, farads ----
CELL2_CLOCK = 25e-15
PFD_INPUT   = 10e-15
CLOCK_OUT   = 100e-15



def schedule():
    """Plateaus of the run as (band, vtune, start, stop) and the PWL points."""
    plateaus = []
    bits = {bit: [(0.0, 0.0)] for bit in range(4)}
    tune = [(0.0, VTUNE[0])]
    time = T_START
    for band in BANDS:
        for bit in range(4):
            level = (band >> bit) & 1
            bits[bit] += [(time, bits[bit][-1][1]), (time + T_EDGE, level)]
        tune += [(time, tune[-1][1]), (time + T_EDGE, VTUNE[0])]
        time += T_BAND
        sequence = VTUNE[:4] + [VTUNE_STEP] + VTUNE[4:] if band == STEP_BAND else VTUNE
        for vtune in sequence:
            tune += [(time, tune[-1][1]), (time + T_EDGE, vtune)]
            plateaus.append((band, vtune, time + T_SETTLE, time + T_SETTLE + T_MEASURE))
            time += T_SETTLE + T_MEASURE
    return plateaus, bits, tune, time


def pwl(points, scale=""):
    body = " ".join(f"{t:.4e} {{{v}{scale}}}" if scale else f"{t:.4e} {v}" for t, v in points)
    return f"pwl({body})"


def deck(header, netlist, folder, bits, tune, stop, vdd):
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
        "* bias",
        "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
        "rib2 ib_div2 0 10k",
        "rib3 ib_div3 0 10k",
        "rib4 ib_div4 0 10k",
        "ribd ib_dcc 0 10k",
        "ribc ib_vcomp 0 10k",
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
        "* next stages, cell 1 with its modin held active at the rails as in mmd",
        "xdiv vdd 0 ib_div1 div_p div_n 0 vdd 0 dout_p dout_n dmod_p dmod_n div23_first",
        f"cdo1 dout_p 0 {CELL2_CLOCK}",
        f"cdo2 dout_n 0 {CELL2_CLOCK}",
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

    # A small offset held on the tank during the operating point starts the oscillator at time zero.
    lines += [
        "",
        f".ic v(tank_p)={vdd + 0.004:.4f} v(tank_n)={vdd - 0.004:.4f}",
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


def read_wave(path):
    return bench_read_wave("vco", path, 10)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    plateaus, bits, tune, stop = schedule()
    (folder / "vco.sp").write_text(deck(header, netlist, folder, bits, tune, stop, vdd))

    # ---- simulation ----
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "vco.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "vco.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"vco: ngspice exited with {run.returncode}, see {folder / 'vco.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"vco: {cpu:.1f} CPU s for {stop * 1e9:.0f} ns, {cpu / (stop * 1e9):.3f} s/ns", file=sys.stderr)

    wave = read_wave(folder / "vco_wave.txt")
    time = wave[:, 0]
    if time[-1] < 0.999 * stop:
        sys.exit(f"vco: transient stopped at {time[-1]:.3e} s of {stop:.3e} s")
    tank = wave[:, 1] - wave[:, 2]

    # ---- frequency of every plateau ----
    freq = {}
    for band, vtune, start, end in plateaus:
        if vtune not in VTUNE:
            continue
        try:
            freq[band, vtune] = tuning.frequency(time, tank, start, end, min_cycles=3)
        except ValueError as error:
            sys.exit(f"vco: band {band} at vtune {vtune} V does not oscillate ({error})")

    curves = {band: (np.array(VTUNE), np.array([freq[band, v] for v in VTUNE])) for band in BANDS}
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "f_ghz"])
        for band in BANDS:
            for vtune in VTUNE:
                writer.writerow([band, vtune, f"{freq[band, vtune] / 1e9:.6f}"])

    # ---- capacitance on vtune ----
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:, 7] + wave[:-1, 7]) * np.diff(time))))
    edges = tuning.crossings(time, tank)
    (_, _, s0, e0), (_, _, s1, e1) = [p for p in plateaus if p[0] == STEP_BAND and p[1] in (MID, VTUNE_STEP)]
    q0 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s0) & (edges <= e0)])
    q1 = tuning.whole_cycle_mean(time, charge, edges[(edges >= s1) & (edges <= e1)])
    cvtune = abs(q1 - q0) / (VTUNE_STEP - MID)

    # ---- swings and power ----
    tank_pp, div_swing, out_swing, high = [], [], [], []
    for band, vtune, start, end in plateaus:
        if vtune != MID:
            continue
        window = (time >= start) & (time <= end)
        tank_pp.append(np.ptp(tank[window]))
        div_swing.append(min(np.ptp(wave[window, 3]), np.ptp(wave[window, 4])))
        div_swing.append(max(np.ptp(wave[window, 3]), np.ptp(wave[window, 4])))
        out_swing.append(min(np.ptp(wave[window, 5]), np.ptp(wave[window, 6])))
        out_swing.append(max(np.ptp(wave[window, 5]), np.ptp(wave[window, 6])))
        high.append(wave[window, 3:7].max())
    settled = time >= T_START
    power_vco = -vdd * np.mean(wave[settled, 8])
    power_vbuf = -vdd * np.mean(wave[settled, 9])

    # ---- figures ----
    every = np.array(list(freq.values()))
    overlap, _ = tuning.least_overlap(curves, MID)
    gains = [tuning.kvco(*curves[band], KVCO_LOW, KVCO_HIGH) for band in BANDS]
    spread = max(tuning.kvco_spread(*curves[band], KVCO_LOW, KVCO_HIGH) for band in BANDS)

    print(f"fmin_ghz = {every.min() / 1e9:.5f}")
    print(f"fmax_ghz = {every.max() / 1e9:.5f}")
    print(f"overlap_pct = {overlap:.2f}")
    for band in BANDS:
        print(f"kvco_b{band:02d} = {gains[band] / 1e6:.2f}")
    print(f"kvco_spread_pct = {spread:.2f}")
    print(f"cvtune_ff = {cvtune * 1e15:.1f}")
    for band in BANDS:
        print(f"f06_b{band:02d} = {freq[band, MID] / 1e9:.5f}")
    print(f"tank_swing_min_vpp = {min(tank_pp):.3f}")
    print(f"tank_swing_max_vpp = {max(tank_pp):.3f}")
    print(f"vbuf_div_swing_min_v = {min(div_swing):.3f}")
    print(f"vbuf_div_swing_max_v = {max(div_swing):.3f}")
    print(f"vbuf_out_swing_min_v = {min(out_swing):.3f}")
    print(f"vbuf_out_swing_max_v = {max(out_swing):.3f}")
    print(f"vbuf_high_v = {max(high):.3f}")
    print(f"p_vco_mw = {power_vco * 1e3:.2f}")
    print(f"p_vbuf_mw = {power_vbuf * 1e3:.2f}")


if __name__ == "__main__":
    main()
