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

from nermash import count, phase, raw, tuning  # noqa: E402

# ---- frequency plan of the run ----
N_INT = 24
FRAC = round(0.3 * 2**24)
T_REF = 8e-9

# ---- presets per corner for 3.0375 GHz: band, pump code and vtune guess, from the vco bench ----
PRESET = {
    "tt":   {"band": 5, "icp": 3, "vtune": 0.494},
    "slow": {"band": 1, "icp": 3, "vtune": 0.561},
    "fast": {"band": 11, "icp": 3, "vtune": 0.60},
}

# Form of the run at each corner, fixed from `make loop-timing` (benches/loop_timing.txt): the whole deck
# would take hours for the settling time, so every corner takes the two-run form.
FORM = {"tt": "two_run", "slow": "two_run", "fast": "two_run"}

# ---- run lengths and steps ----
T_RELEASE = 20e-9          # detector held in reset while oscillator and divider start
T_OPEN = T_RELEASE + 16e-9
T_SETTLE = 1.2e-6          # settling run, release to end
SHORT_CYCLES = 10          # transistor run started in lock
PHASE_STEP = 0.4e-9        # divider lag at release beyond the bleed offset
BLEED_OFFSET = T_REF / 8
KVCO_GUESS = 78e6          # first vtune correction only; the fit takes over
FIT_OFFSET = 0.08          # first open-loop run sits this far above the guess, so the fit has a span
MAX_STEP = {"cell": 6.5e-12, "model": 50e-12}   # 50 points an oscillator period, or the detector's edges alone
# the varactors' capacitance on vtune from the vco bench, which the settling run puts back beside the drawn C3
VARACTOR_SHARE = {"tt": 0.38e-12, "slow": 0.36e-12, "fast": 0.42e-12}

# divider periods from the edge that makes p to the period that counts it
LATENCY = {"model": 0, "cell": 1}
FILTER_CAPS = {"x_lf.c1_top": 63e-12, "cp_out": 2.6e-12, "vtune": 0.5e-12}

PROBES = ["xip.ref", "div_clk", "p0", "p1", "p2", "p3", "xip.cp_out", "xip.vtune", "xip.x_lf.c1_top"]
TANK_PROBES = ["xip.ck_p", "xip.ck_n"]

# blocks of nermash_analog that the settling run leaves to the oscillator model
OSCILLATOR_SIDE = ("vco", "coil_pi", "vbuf", "mmd", "retime", "outbuf", "dcc")


STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class LoopFailure(RuntimeError):
    """The run gave nothing that can be measured."""


# ============================================================================
# Decks
# ============================================================================

def analog_top(swap=(), drop=()):
    """nermash_analog with blocks on their stand-ins of behavioural.sp, or left out, and vtune as a port."""
    text = (ROOT / "spice" / "nermash_analog.sp").read_text()
    for name in swap:
        text = re.sub(rf"(?m)^(x_\w+ .*) {name}$", rf"\1 {name}_beh", text)
    for name in drop:
        text = re.sub(rf"(?m)^x_\w+ .* {name}\n", "", text)
    return text.replace("bleed_en vtune_force dcc_en hi lo\n", "bleed_en vtune_force dcc_en hi lo vtune\n", 1)


def ratio_bits(n_int, frac):
    """n_int[0..4] then frac[0..23], LSB first."""
    return [(n_int >> k) & 1 for k in range(5)] + [(frac >> k) & 1 for k in range(24)]


def modulator_lines(divider, n_int, frac, fit=None):
    """The modulator's cell, or for a divider model the bench's own d_cosim that holds both."""
    bits = ratio_bits(n_int, frac)
    if divider == "cell":
        ties = " ".join("vdd" if bit else "0" for bit in bits)
        return [f"xmod vdd 0 div_clk modrst 0 {ties} p0 p1 p2 p3 modulator vsupply={{vdd}}"]
    msb_first = " ".join("one" if bit else "zero" for bit in bits[4::-1] + bits[:4:-1])
    low, high = fit["slope"] * (0.0 - fit["vtune"]) + fit["frequency"], fit["slope"] * (1.5 - fit["vtune"]) + fit["frequency"]
    return [
        "* ---- oscillator and divider fitted to this corner's open-loop runs ----",
        "aone one tie_high",
        "azero zero tie_low",
        ".model tie_high d_pullup",
        ".model tie_low d_pulldown",
        "aosc vtune vco_d osc_fit",
        f".model osc_fit d_osc cntl_array=[0 1.5] freq_array=[{low:.8g} {high:.8g}] duty_cycle=0.5 init_phase=0"
        " rise_delay=1p fall_delay=1p",
        "amodrst [modrst] [rst_d] loop_in",
        ".model loop_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"aloop [vco_d rst_d zero {msb_first}] [div_d p3_d p2_d p1_d p0_d] loop_model",
        f'.model loop_model d_cosim simulation="ivlng" sim_args=["./loop_cosim.vvp"] delay={fit["delay"]:.4g}',
        "aout [div_d p3_d p2_d p1_d p0_d] [div_raw p3 p2 p1 p0] loop_out",
        ".model loop_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
        "x_divbuf div_clk div_raw vdd 0 sg13g2_buf_4",
        f"cvaractor vtune 0 {fit['varactor']:.4g}",
    ]


def deck(folder, env, release, ref_delay, vtune, tstop, n_int=N_INT, frac=FRAC, fit=None, probes=None, band=None):
    """One transient of the IP and its modulator. With a fit, the oscillator side runs on the fitted model."""
    preset = PRESET[env["corner"]]
    band = [((preset["band"] if band is None else band) >> k) & 1 for k in range(4)]
    code = [(preset["icp"] >> k) & 1 for k in range(3)]
    divider = "model" if fit else "cell"
    # en rst_n b0..b3 icp0..icp2 bleed_en vtune_force dcc_en hi lo vtune
    pins = " ".join(["en", "rst_n"] + ["vdd" if bit else "0" for bit in band + code] + ["bleed_en", "0", "vdd", "hi", "lo", "vtune"])
    (folder / "analog.sp").write_text(analog_top(swap=env["swap"], drop=OSCILLATOR_SIDE if fit else ()))
    probes = probes or PROBES + ([] if fit else TANK_PROBES)
    vdd = env["vdd"]
    lines = [
        "* nermash closed loop from preset codes",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "* kit cells of the levels above the leaf cells and of the bench",
        f".include {STDCELLS}",
        f".include {ROOT}/spice/coil_pi.sp",
        f".include {ROOT}/spice/mmd.sp",
        f".include {ROOT}/spice/modulator.sp",
        *([f".include {ROOT}/spice/behavioural.sp"] if env["swap"] else []),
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
        "* ---- reference: a sine through 50 ohm, squared by a kit buffer ----",
        "* A pulse source here can stop ngspice with a time step too small at its breakpoints.",
        f"vref ref_src 0 sin({{vdd/2}} {{vdd/2}} {1 / T_REF:.6g} 0 0 {-360 * (ref_delay % T_REF) / T_REF:.6g})",
        "rref ref_src ref_sq 50",
        "x_refin ref_clk ref_sq vdd 0 sg13g2_buf_1",
        "",
        "* ---- the IP and its logic ----",
        f"xip vdd 0 ref_clk clk_out div_clk p0 p1 p2 p3 {pins} nermash_analog",
        "cout clk_out 0 100f",
        *(["rout clk_out 0 100k"] if fit else []),
        *modulator_lines(divider, n_int, frac, fit),
        "",
        f".ic v(xip.cp_out)={vtune:.5f} v(vtune)={vtune:.5f} v(xip.x_lf.c1_top)={vtune:.5f}",
        *([] if fit else [f".ic v(xip.tank_p)={vdd - 0.05:.3f} v(xip.tank_n)={vdd + 0.05:.3f}"]),
        "* KLU gives the same edges as Sparse here in three quarters of the time; no .noise is run",
        ".option method=trap klu",
        f".tran {MAX_STEP[divider]:.3g} {tstop:.6g}",
        ".control",
        "set filetype=binary",
        "run",
        "write loop.raw " + " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    text = "\n".join(lines).replace("v(xip.vtune)", "v(vtune)") + "\n"
    path = folder / "loop.sp"
    path.write_text(text)
    return path


REVERSALS = re.compile(r"(?m)^Error: time reversal \(\S+\) in Icarus Shim VPI!\n")
REVERSED = {"count": 0}


def simulate(path):
    """Run ngspice in the deck's folder; return its processor seconds.

    The Icarus shim reports a time reversal when the analog solver rejects a step after the modulator has
    advanced. The run goes on, so these lines are counted and printed rather than taken as a failure.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    (path.parent / (path.stem + ".log")).write_text(output)
    REVERSED["count"] += len(REVERSALS.findall(output))
    if done.returncode or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", REVERSALS.sub("", output)):
        raise LoopFailure(f"ngspice failed on {path}; see {path.stem}.log")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", path.read_text())[1])
    if raw.read(path.parent / "loop.raw")["time"][-1] < stop * (1 - 1e-6):
        raise LoopFailure(f"{path.name} stopped before its end time of {stop:.4g} s")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ============================================================================
# Measurements
# ============================================================================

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


def pump_charges(data, reference, settled, ratio):
    """Net charge into the filter in a window of one period about each detector event.

    The varactors put a ripple of tens of millivolts at twice the oscillator frequency on vtune and cp_out, so
    each voltage is averaged over three oscillator periods at the window's ends.
    """
    nodes = [f"v({'' if node == 'vtune' else 'xip.'}{node})" for node in FILTER_CAPS]
    return phase.net_charge(data["time"], [data[node] for node in nodes], list(FILTER_CAPS.values()),
                            np.asarray(reference) + settled, T_REF, smoothing=3 * T_REF / ratio)


def cycle_errors(data, release, vdd):
    """(reference edges, divider minus reference, divider edges), one a cycle from the release."""
    reference = edges(data, "xip.ref", vdd / 2)
    divider = edges(data, "div_clk", vdd / 2)
    reference = reference[reference > release]
    divider = divider[divider > release]
    if len(reference) < 2 or len(divider) < 2:
        raise LoopFailure(f"only {len(reference)} reference and {len(divider)} divider edges after release")
    paired, errors = phase.pair(reference, divider, T_REF)
    return paired, errors, divider[:len(errors)]


def lock_figures(data, release, vdd, latency, ratio):
    """Lock error with the quantization phase removed, and the settled offset."""
    _, errors, divider = cycle_errors(data, release, vdd)
    if len(errors) < 64:
        raise LoopFailure(f"only {len(errors)} cycles after release")
    ratios = applied_ratios(data, divider, vdd)
    # The period that starts at edge j counts the p made at edge j - latency.
    tail = errors[latency:latency + len(ratios)]
    steps = phase.quantization(ratios[:len(tail) - 1], ratio, T_REF / ratio)
    cleaned = tail - steps
    return {
        "lock_error_ps": phase.lock_error(cleaned) * 1e12,
        "settled_raw_ps": float(np.mean(errors[-32:])) * 1e12,
        "initial_error_ps": float(cleaned[0] - np.mean(cleaned[-32:])) * 1e12,
        "vtune_end_v": float(data["v(vtune)"][-1]),
    }, cleaned


def count_and_sign(data, release, vdd, latency, settled, ratio):
    """Divider counts against the p applied, and cycles whose pump charge has the wrong sign."""
    paired, errors, divider = cycle_errors(data, release, vdd)
    ratios = applied_ratios(data, divider, vdd)
    counts = count.cycles_between(vco_edges(data), divider)
    expected = ratios[:len(ratios) - latency]
    measured = counts[latency:latency + len(expected)]
    usable = min(len(measured), len(expected))
    charges = pump_charges(data, paired, settled, ratio)
    keep = np.isfinite(charges)
    wrong, judged = phase.wrong_sign(errors[keep], charges[keep], settled)
    return {
        "count_errors": count.count_errors(measured[:usable], expected[:usable]),
        "periods": usable,
        "wrong_sign": wrong,
        "sign_cycles": judged,
    }


# ============================================================================
# Runs
# ============================================================================

def open_loop(folder, env, vtune, n_int, frac, fit=None, band=None):
    """Detector held in reset: oscillator frequency, divider edges, reference path delay, processor seconds."""
    path = deck(folder, env, release=2 * T_OPEN, ref_delay=0.0, vtune=vtune, tstop=T_OPEN, n_int=n_int, frac=frac, fit=fit,
                band=band)
    found = {"seconds": simulate(path)}
    data = raw.read(folder / "loop.raw")
    found["divider"] = edges(data, "div_clk", env["vdd"] / 2)
    reference = edges(data, "xip.ref", env["vdd"] / 2)
    if len(found["divider"]) < 3 or len(reference) < 3:
        raise LoopFailure(f"open loop: {len(found['divider'])} divider and {len(reference)} reference edges")
    # the sine crosses mid-supply at whole periods; the buffers add their delay
    found["ref_delay"] = float(np.median(reference - np.round(reference / T_REF) * T_REF))
    if fit:
        found["frequency"] = fit["frequency"] + fit["slope"] * (vtune - fit["vtune"])
        return found
    vco = vco_edges(data)
    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    found["frequency"] = tuning.frequency(data["time"], difference, T_OPEN / 2, T_OPEN, min_cycles=20)
    # delay from the oscillator edge that ends a period to the divider edge
    found["div_delay"] = found["divider"][-1] - vco[np.searchsorted(vco, found["divider"][-1]) - 1]
    return found


def fit_oscillator(folder, env, n_int, frac):
    """Two open-loop transistor runs: the band's line f(vtune) near lock, and vtune and edges for lock."""
    target = (n_int + frac / 2**24) / T_REF
    first = PRESET[env["corner"]]["vtune"] + FIT_OFFSET
    one = open_loop(folder, env, first, n_int, frac)
    second = first + (target - one["frequency"]) / KVCO_GUESS
    two = open_loop(folder, env, second, n_int, frac)
    if abs(second - first) < 0.01:
        raise LoopFailure("the two open-loop runs are too close in vtune for a fit")
    slope = (two["frequency"] - one["frequency"]) / (second - first)
    if not slope > 0:
        raise LoopFailure(f"the oscillator's gain is {slope / 1e6:.1f} MHz/V; its sign or size is wrong")
    return {"vtune": second, "frequency": two["frequency"], "slope": slope, "delay": max(two["div_delay"] - 60e-12, 1e-12),
            "divider": two["divider"], "ref_path": two["ref_delay"], "seconds": one["seconds"] + two["seconds"],
            "target": target, "varactor": VARACTOR_SHARE[env["corner"]]}


def reference_for(divider, ref_path, after, step):
    """Source phase that puts the reference at the detector ahead of a divider edge by offset and step."""
    edge = divider[np.searchsorted(divider, after)]
    at_detector = edge - BLEED_OFFSET - step
    return at_detector - ref_path, at_detector - T_REF / 2


def two_run(folder, env, n_int=N_INT, frac=FRAC):
    ratio = n_int + frac / 2**24
    fit = fit_oscillator(folder, env, n_int, frac)
    figures = {"kvco_fit_mhz_per_v": fit["slope"] / 1e6, "preset_vtune_v": fit["vtune"],
               "preset_error_mhz": (fit["frequency"] - fit["target"]) / 1e6, "div_delay_ps": fit["delay"] * 1e12}

    # settling run: transistors up to vtune, fitted oscillator and divider beyond it
    lock_vtune = fit["vtune"] + (fit["target"] - fit["frequency"]) / fit["slope"]
    model = open_loop(folder, env, lock_vtune, n_int, frac, fit=fit)
    ref_delay, release = reference_for(model["divider"], model["ref_delay"], T_RELEASE, PHASE_STEP)
    path = deck(folder, env, release, ref_delay, lock_vtune, release + T_SETTLE, n_int, frac, fit=fit)
    seconds_settle = simulate(path) + model["seconds"]
    lock, cleaned = lock_figures(raw.read(folder / "loop.raw"), release, env["vdd"], LATENCY["model"], ratio)
    np.save(folder / "phase_error.npy", cleaned)
    (folder / "loop.raw").rename(folder / "settle.raw")

    # ten cycles on transistors, started in lock with the same step
    ref_delay, release = reference_for(fit["divider"], fit["ref_path"], T_RELEASE, PHASE_STEP)
    path = deck(folder, env, release, ref_delay, fit["vtune"], release + SHORT_CYCLES * T_REF, n_int, frac)
    seconds_short = simulate(path)
    short = count_and_sign(raw.read(folder / "loop.raw"), release, env["vdd"], LATENCY["cell"], lock["settled_raw_ps"] * 1e-12, ratio)
    return figures | lock | short | {"cpu_settle_s": seconds_settle, "cpu_transistor_s": fit["seconds"] + seconds_short}


def whole(folder, env, n_int=N_INT, frac=FRAC):
    ratio = n_int + frac / 2**24
    fit = fit_oscillator(folder, env, n_int, frac)
    ref_delay, release = reference_for(fit["divider"], fit["ref_path"], T_RELEASE, PHASE_STEP)
    path = deck(folder, env, release, ref_delay, fit["vtune"], release + T_SETTLE, n_int, frac)
    seconds = simulate(path)
    data = raw.read(folder / "loop.raw")
    lock, cleaned = lock_figures(data, release, env["vdd"], LATENCY["cell"], ratio)
    np.save(folder / "phase_error.npy", cleaned)
    short = count_and_sign(data, release, env["vdd"], LATENCY["cell"], lock["settled_raw_ps"] * 1e-12, ratio)
    return lock | short | {"cpu_transistor_s": fit["seconds"] + seconds}


def links(folder):
    """The compiled modulator models, under the lower-case names the decks use."""
    for name in ("mod_cosim.vvp", "loop_cosim.vvp"):
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build" / "rtl" / name)


def environment(args):
    if not (args.header and args.netlist):
        raise LoopFailure("needs the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    return {"header": args.header, "netlist": args.netlist, "corner": args.corner,
            "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")), "swap": tuple(filter(None, args.swap.split(",")))}


def arguments(*extra):
    """Run folder, header, netlist and corner, from the sign-off command's variables unless given."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--swap", default="", help="blocks on their stand-ins of behavioural.sp: pfd,cp,lf,vco,vbuf")
    for name, choices in extra:
        parser.add_argument(name, choices=choices)
    args = parser.parse_args()
    env = environment(args)
    folder = Path(args.dir).resolve()
    links(folder)
    return args, env, folder


def main():
    args, env, folder = arguments(("--form", ("whole", "two_run")))
    form = args.form or FORM[args.corner]
    figures = (two_run if form == "two_run" else whole)(folder, env)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cosim_time_reversals = {REVERSED['count']}")
    print(f"form_{form} = 1")


if __name__ == "__main__":
    try:
        main()
    except (LoopFailure, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
