#!/usr/bin/env python3
# ============================================================================
# pump.py  detector, pump and filter in lock: spur and offset
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import spur  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402


def env(name):
    return bench_env("pump", name)


# ---- operating point ----
F_REF      = 125e6
PERIOD     = 1 / F_REF
CODE       = 3
# Largest band gain (band 0) and the varactors' capacitance on vtune, from the vco bench at each corner
KVCO       = {"tt": 95.9e6, "slow": 80.8e6, "fast": 112.3e6}
VARACTOR_C = {"tt": 0.38e-12, "slow": 0.36e-12, "fast": 0.42e-12}

# ---- offset sweep, div behind ref, seconds ----
DELAYS     = [0.6e-9, 1.0e-9, 1.4e-9]
T_WARM     = 64e-9
SWEEP_AVG  = 6

# ---- lock run ----
LOCK_CYCLES = 24
LOCK_AVG    = 8

# ---- timing ----
T_EDGE     = 50e-12
T_STEP     = 20e-12
T_START    = 4e-9
R_SOURCE   = 200


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def stdcells():
    return Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"



def clock(name, delay):
    """A bench pulse through a source resistor into a kit buffer, as the reference pin sees it."""
    return [
        f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {T_EDGE:.2e} {T_EDGE:.2e} {PERIOD / 2 - T_EDGE:.4e} {PERIOD:.4e})",
        f"r{name} {name}_src {name}_in {R_SOURCE}",
        f"x{name}_buf {name} {name}_in vdd 0 sg13g2_buf_2",
    ]


def controls():
    bits = [(CODE >> bit) & 1 for bit in range(3)]
    lines = ["vvdd vdd 0 {vdd}"]
    for name, level in [("en", 1), ("rst_n", 1), ("bleed_en", 1), ("vtune_force", 0), ("force", 0)] + \
            [(f"icp{bit}", bits[bit]) for bit in range(3)]:
        lines += [f"v{name} {name}_src 0 {'{vdd}' if level else '0'}", f"r{name} {name}_src {name} 1k"]
    return lines


def pump(tag, ref, div):
    """Detector, reference and pump of one copy, driving cp_{tag}."""
    return [
        f"xpfd_{tag} vdd 0 {ref} {div} rst_n up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
        f"xref_{tag} vdd 0 en icp_ref_{tag} pump_ref",
        f"xcp_{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp0 icp1 icp2 bleed_en vtune_force "
        f"icp_ref_{tag} cp_{tag} cp",
    ]


# ============================================================================
# Decks
# ============================================================================

def sweep_deck(header, netlist, vmid):
    """Copies of the pump with cp_out held at vdd / 2, each with its own div delay and its own buffers."""
    lines = ["* pump offset sweep", f".include {header}", f".include {netlist}", f".include {stdcells()}", ""] + controls()
    for index, delay_div in enumerate(DELAYS):
        lines += clock(f"ref{index}", T_START) + clock(f"div{index}", T_START + delay_div)
        lines += pump(f"s{index}", f"ref{index}", f"div{index}")
        lines += [f"vout{index} cp_s{index} 0 {vmid:.4f}"]

    start = T_START + np.ceil(T_WARM / PERIOD) * PERIOD - PERIOD / 4
    stop = start + SWEEP_AVG * PERIOD
    lines += [".options method=trap", ".control", "set num_threads=1", f"tran {T_STEP:.2e} {stop:.4e} 0 {T_STEP:.2e}"]
    for index in range(len(DELAYS)):
        lines += [f"meas tran iavg{index} avg i(vout{index}) from={start:.4e} to={stop:.4e}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_deck(header, netlist, delay_div, vmid, wave):
    """One pump into the loop filter, vtune loaded by a stand-in for the varactors."""
    side = np.sqrt(VARACTOR_C[corner()] / 1.5e-3) * 1e6
    lines = ["* pump in lock", f".include {header}", f".include {netlist}", f".include {stdcells()}", ""] + controls()
    lines += clock("ref", T_START) + clock("div", T_START + delay_div)
    lines += pump("l", "ref", "div")
    lines += [
        "xlf vdd 0 force cp_l vtune lf",
        "",
        "* the varactors' share of C3, a MIM stand-in for the oscillator",
        f"xvar vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        f".ic v(xlf.c1_top)={vmid:.4f} v(cp_l)={vmid:.4f} v(vtune)={vmid:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {T_STEP:.2e} {T_START + LOCK_CYCLES * PERIOD:.4e} 0 {T_STEP:.2e}",
        f"wrdata {wave} v(vtune)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", run.stdout + run.stderr):
        sys.exit(f"pump: ngspice failed on {name}, see {folder / (name + '.log')}")
    return run.stdout


def measures(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match or re.search(rf"(?im)^\s*{name}.*failed", log):
            sys.exit(f"pump: measure {name} found no value")
        found[name] = float(match.group(1))
    return found


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    vmid = vdd / 2

    # ---- offset and pump current ----
    log = ngspice(folder, "pump_sweep", sweep_deck(header, netlist, vmid))
    names = [f"iavg{index}" for index in range(len(DELAYS))]
    current = measures(log, names)
    average = np.array([current[name] for name in names])
    delay_div = spur.zero_crossing(DELAYS, average)
    icp = spur.slope(DELAYS, average) * PERIOD
    if not 100e-6 < icp < 400e-6:
        sys.exit(f"pump: pump current {icp * 1e6:.1f} uA from the sweep is not plausible")

    # ---- ripple in lock ----
    wave = folder / "pump_vtune.txt"
    ngspice(folder, "pump_lock", lock_deck(header, netlist, delay_div, vmid, wave))
    if not wave.exists():
        sys.exit("pump: ngspice wrote no vtune waveform")
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] < 2 or data[-1, 0] < LOCK_CYCLES * PERIOD:
        sys.exit("pump: the vtune waveform is short or malformed")
    amplitude = spur.fourier_amplitude(data[:, 0], data[:, 1], F_REF, periods=LOCK_AVG)
    tail = data[:, 0] > data[-1, 0] - LOCK_AVG * PERIOD
    drift = (data[tail, 1][-1] - data[tail, 1][0]) / (LOCK_AVG * PERIOD)

    print(f"ref_spur_dbc = {spur.spur_dbc(amplitude, KVCO[corner()], F_REF):.2f}")
    print(f"kvco_used_mhz_per_v = {KVCO[corner()] / 1e6:.1f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"offset_ps = {delay_div * 1e12:.1f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"vtune_drift_mv_per_us = {drift * 1e-3:.3f}")


if __name__ == "__main__":
    main()
