#!/usr/bin/env python3
# ============================================================================
# loop.py  closed loop from preset codes and a phase error
# ============================================================================
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import count, phase, raw  # noqa: E402

# ---- frequency plan of the run ----
N_INT = 24
FRAC = round(0.3 * 2**24)
RATIO = N_INT + FRAC / 2**24
T_REF = 8e-9

# ---- presets per corner: band, pump code and vtune guess ----
PRESET = {
    "tt":   {"band": 7, "icp": 3, "vtune": 0.60},
    "slow": {"band": 7, "icp": 3, "vtune": 0.60},
    "fast": {"band": 7, "icp": 3, "vtune": 0.60},
}

# Form of the run at each corner, fixed from `make loop-timing` (benches/loop_timing.txt).
FORM = {"tt": "whole", "slow": "whole", "fast": "whole"}

# ---- run lengths ----
T_RELEASE = 40e-9          # detector held in reset while oscillator and divider start
T_PRESET = T_RELEASE + 16e-9
T_SETTLE = 2.0e-6          # from release to the end of the run
PHASE_STEP = 0.4e-9        # divider lag at release beyond the bleed offset
BLEED_OFFSET = T_REF / 8
KVCO_GUESS = 64e6          # only to correct the preset vtune once
MAX_STEP = 5e-12           # 60 points an oscillator period
# divider periods from the edge that makes p to the period that counts it
LATENCY = {"behavioural": 0, "transistor": 1}
FILTER_CAPS = {"x_lf.c1_top": 63e-12, "cp_out": 2.6e-12, "vtune": 0.5e-12}

PROBES = ["xip.ref", "div_clk", "p0", "p1", "p2", "p3", "xip.ck_p", "xip.ck_n",
          "xip.cp_out", "xip.vtune", "xip.x_lf.c1_top"]


class LoopFailure(RuntimeError):
    """The run gave nothing that can be measured."""


# ---- decks ----
def analog_top(behavioural):
    """nermash_analog with the named blocks swapped for their behavioural stand-ins."""
    text = (ROOT / "spice" / "nermash_analog.sp").read_text()
    for block in ("pfd", "cp", "lf", "vco", "vbuf"):
        if block in behavioural:
            text = re.sub(rf"(?m)^(x_{block} .*) {block}$", rf"\1 {block}_beh", text)
    if "divider" in behavioural:
        text = re.sub(r"(?m)^x_(mmd|retime) .*\n", "", text)
    if "support" in behavioural:
        text = re.sub(r"(?m)^x_(bias|pref|vcomp|outbuf|dcc) .*\n", "", text)
    return text


def ratio_bits(n_int, frac):
    """n_int[0..4] then frac[0..23], LSB first."""
    return [(n_int >> k) & 1 for k in range(5)] + [(frac >> k) & 1 for k in range(24)]


def modulator_lines(behavioural, n_int, frac):
    """The modulator's cell, or for a behavioural divider the bench's own d_cosim that holds both."""
    bits = ratio_bits(n_int, frac)
    if "divider" not in behavioural:
        ties = " ".join("vdd" if bit else "0" for bit in bits)
        return [f"xmod vdd 0 div_clk modrst 0 {ties} p0 p1 p2 p3 modulator"]
    msb_first = ["one" if bit else "zero" for bit in bits[4::-1] + bits[:4:-1]]
    return [
        "aone one tie_high",
        "azero zero tie_low",
        ".model tie_high d_pullup",
        ".model tie_low d_pulldown",
        "bsense cksense 0 v = {vdd/2} + 20*(v(xip.ck_p) - v(xip.ck_n))",
        "ain [cksense modrst] [vco_d rst_d] loop_in",
        ".model loop_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"aloop [vco_d rst_d zero {' '.join(msb_first)}] [div_d p3_d p2_d p1_d p0_d] loop_model",
        '.model loop_model d_cosim simulation="ivlng" sim_args=["./loop_cosim.vvp"] delay=1p',
        "aout [div_d p3_d p2_d p1_d p0_d] [div_raw p3 p2 p1 p0] loop_out",
        ".model loop_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
        "x_divbuf div_clk div_raw vdd 0 sg13g2_buf_4",
    ]


def deck(folder, header, netlist, corner, behavioural, release, ref_delay, vtune, tstop, n_int=N_INT, frac=FRAC, probes=PROBES):
    preset = PRESET[corner]
    band = [(preset["band"] >> k) & 1 for k in range(4)]
    code = [(preset["icp"] >> k) & 1 for k in range(3)]
    # en rst_n b0..b3 icp0..icp2 bleed_en vtune_force dcc_en hi lo
    pins = " ".join(["en", "rst_n"] + ["vdd" if bit else "0" for bit in band + code] + ["bleed_en", "0", "vdd", "hi", "lo"])
    (folder / "analog.sp").write_text(analog_top(behavioural))
    vdd_guess = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines = [
        "* nermash closed loop from preset codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/coil_pi.sp",
        *([] if "divider" in behavioural else [f".include {ROOT}/spice/mmd.sp", f".include {ROOT}/spice/modulator.sp"]),
        f".include {ROOT}/spice/behavioural.sp",
        ".include analog.sp",
        "",
        "* ---- supply, enables and resets ----",
        "vsupply vdd 0 {vdd}",
        "ren vdd en 1k",
        "vmodrst modrst_src 0 pwl(0 0 1n 0 1.05n {vdd})",
        "rmodrst modrst_src modrst 1k",
        f"vrst rst_src 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "* the bleed would pull the filter while the detector is held, so it starts with the release",
        "rbleed rst_src bleed_en 1k",
        "",
        "* ---- reference with real edges and a 50 ohm source ----",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "rref ref_src ref_clk 50",
        "",
        "* ---- the IP and its logic ----",
        f"xip vdd 0 ref_clk clk_out div_clk p0 p1 p2 p3 {pins} nermash_analog",
        "cout clk_out 0 100f",
        *(["rout clk_out 0 100k"] if "support" in behavioural else []),
        *modulator_lines(behavioural, n_int, frac),
        "",
        f".ic v(xip.cp_out)={vtune:.5f} v(xip.vtune)={vtune:.5f} v(xip.x_lf.c1_top)={vtune:.5f}",
        f".ic v(xip.tank_p)={vdd_guess - 0.05:.3f} v(xip.tank_n)={vdd_guess + 0.05:.3f}",
        ".option method=trap",
        f".tran {MAX_STEP:.3g} {tstop:.6g}",
        ".control",
        "set filetype=binary",
        "run",
        "write loop.raw " + " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    path = folder / "loop.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path):
    """Run ngspice in the deck's folder; return (its output, processor seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (path.parent / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise LoopFailure(f"ngspice failed on {path}; see {path.stem}.log")
    return done.stdout, seconds


# ---- measurements ----
def edges(data, name, level, rising=True):
    return np.asarray(count.crossings(data["time"], data[f"v({name})"], level, rising=rising))


def vco_edges(data):
    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    return np.asarray(count.crossings(data["time"], difference, 0.0, rising=True))


def applied_ratios(data, divider, vdd):
    """16 + p, read 3 ns after each divider edge when the new p has settled."""
    instants = divider + 3e-9
    instants = instants[instants < data["time"][-1]]
    bits = [data[f"v(p{bit})"] for bit in range(4)]
    return 16 + count.code_at(data["time"], bits, instants, vdd / 2, margin=0.2 * vdd)


def pump_charges(data, reference, settled):
    """Net charge into the filter in a window of one period about each detector event."""
    time = data["time"]
    charges = []
    for edge in reference:
        start, stop = np.searchsorted(time, [edge + settled - T_REF / 2, edge + settled + T_REF / 2])
        if stop >= len(time):
            charges.append(np.nan)
            continue
        charges.append(sum(cap * (data[f"v(xip.{node})"][stop] - data[f"v(xip.{node})"][start]) for node, cap in FILTER_CAPS.items()))
    return np.array(charges)


def measure(data, release, vdd, latency):
    reference = edges(data, "xip.ref", vdd / 2)
    divider = edges(data, "div_clk", vdd / 2)
    reference = reference[reference > release]
    divider = divider[divider > release]
    if len(reference) < 64 or len(divider) < 64:
        raise LoopFailure(f"only {len(reference)} reference and {len(divider)} divider edges after release")

    paired, errors = phase.pair(reference, divider, T_REF)
    divider = divider[:len(errors)]
    ratios = applied_ratios(data, divider, vdd)
    counts = count.cycles_between(vco_edges(data), divider)
    expected = ratios[:len(ratios) - latency]
    measured = counts[latency:latency + len(expected)]
    usable = min(len(measured), len(expected))
    count_errors = count.count_errors(measured[:usable], expected[:usable])

    # The period that starts at edge j counts the p made at edge j - latency.
    tail = errors[latency:latency + len(ratios)]
    steps = phase.quantization(ratios[:len(tail) - 1], RATIO, T_REF / RATIO)
    cleaned = tail - steps
    settled = float(np.mean(errors[-32:]))
    charges = pump_charges(data, paired[:len(errors)], settled)
    keep = np.isfinite(charges)
    wrong, judged = phase.wrong_sign(errors[keep], charges[keep], settled)
    return {
        "lock_error_ps": phase.lock_error(cleaned) * 1e12,
        "count_errors": count_errors,
        "periods": usable,
        "wrong_sign": wrong,
        "sign_cycles": judged,
        "settled_offset_ps": (settled - float(np.mean(steps[-32:]))) * 1e12,
        "initial_error_ps": float(cleaned[0] - np.mean(cleaned[-32:])) * 1e12,
        "vtune_end_v": float(data["v(xip.vtune)"][-1]),
    }, cleaned


def preset_run(folder, header, netlist, corner, behavioural, vdd, vtune, n_int=N_INT, frac=FRAC):
    """Open loop at a preset vtune: oscillator frequency and the divider's edges."""
    path = deck(folder, header, netlist, corner, behavioural, release=2 * T_PRESET, ref_delay=1e-9, vtune=vtune,
                tstop=T_PRESET, n_int=n_int, frac=frac)
    _, seconds = simulate(path)
    data = raw.read(folder / "loop.raw")
    vco = vco_edges(data)
    divider = edges(data, "div_clk", vdd / 2)
    late = vco[vco > T_PRESET / 2]
    if len(late) < 20 or len(divider) < 3:
        raise LoopFailure(f"preset run: {len(late)} oscillator and {len(divider)} divider edges")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    return frequency, divider, seconds


def preset(folder, header, netlist, corner, behavioural, vdd, n_int=N_INT, frac=FRAC, step=PHASE_STEP):
    """Preset vtune from two open-loop runs, and place the reference ahead of a divider edge by offset and step."""
    target, vtune, seconds = (n_int + frac / 2**24) / T_REF, PRESET[corner]["vtune"], 0.0
    for run in range(2):
        frequency, divider, spent = preset_run(folder, header, netlist, corner, behavioural, vdd, vtune, n_int, frac)
        seconds += spent
        if run == 0:
            vtune += (target - frequency) / KVCO_GUESS
    edge = divider[np.searchsorted(divider, T_RELEASE)]
    ref_delay = edge - BLEED_OFFSET - step
    return {"vtune": vtune, "error_hz": frequency - target, "ref_delay": ref_delay, "release": ref_delay - T_REF / 2,
            "seconds": seconds}


def links(folder):
    """The compiled modulator models, under the lower-case names the decks use."""
    for name in ("mod_cosim.vvp", "loop_cosim.vvp"):
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build" / "rtl" / name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks on stand-ins: pfd,cp,lf,vco,vbuf,divider,support")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--settle", type=float, default=T_SETTLE)
    args = parser.parse_args()
    if not (args.header and args.netlist):
        raise SystemExit("loop: needs the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    behavioural = {name for name in args.behavioural.split(",") if name}
    folder = Path(args.dir).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    links(folder)
    plan = preset(folder, args.header, args.netlist, args.corner, behavioural, vdd)
    print(f"preset_error_mhz = {plan['error_hz'] / 1e6:.4f}")
    print(f"preset_vtune_v = {plan['vtune']:.4f}")
    path = deck(folder, args.header, args.netlist, args.corner, behavioural, plan["release"], plan["ref_delay"],
                plan["vtune"], plan["release"] + args.settle)
    _, seconds = simulate(path)
    latency = LATENCY["behavioural" if "divider" in behavioural else "transistor"]
    figures, cleaned = measure(raw.read(folder / "loop.raw"), plan["release"], vdd, latency)
    np.save(folder / "phase_error.npy", cleaned)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds + plan['seconds']:.1f}")
    print(f"form_{FORM[args.corner]} = 1")


if __name__ == "__main__":
    try:
        main()
    except (LoopFailure, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
