#!/usr/bin/env python3
# ============================================================================
# loop.py  model stage, closed loop and their comparison
# ============================================================================
import argparse
import os
import re
import signal
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash.bench import processor_seconds  # noqa: E402
from nermash import bench, count, model, phase, raw, tuning  # noqa: E402

# ---- frequency plan of the run ----
N_INT = 24
FRAC = round(0.3 * 2**24)
T_REF = 8e-9
RANGE_ENDS = {"low": 2.925e9, "high": 3.075e9}

# The whole deck takes 88 to 166 minutes at tt, slow and fast (benches/loop_timing.txt), so any corner runs two_run.
FORM = "two_run"

# ---- run lengths and steps ----
T_RELEASE        = 12e-9      # detector held in reset while oscillator and divider start
T_OPEN           = T_RELEASE + 16e-9
T_FIT            = T_RELEASE + 9e-9       # the divider edges on both sides of T_RELEASE, frequency after it
T_START          = 14e-9      # open-loop start at each end of the range
T_SWING          = 5e-9       # tank at full swing after the kick, read from here on
SHORT_CYCLES     = 10         # transistor run started in lock
PHASE_STEP       = 0.8e-9     # divider lag at release beyond the bleed offset
BLEED_OFFSET     = T_REF / 8
PRESET_LIMIT     = 2e6        # a second open-loop run when the first is further off, in Hz
START_LIMIT      = 0.01       # start frequency against its target
MAX_STEP         = {"cell": 6.5e-12, "model": 50e-12}   # 50 points an oscillator period, or the detector's edges

# The settling time is read where |error| stays below 3 % of each run's own first error. The model's
# undershoot is 6 to 15 % of the step, so this band lies on the slow tail and the reading cannot jump
# between the undershoot and the tail. The settling run lasts SETTLE_MARGIN times the model's time.
SETTLE_TOLERANCE = 0.03
SETTLE_MARGIN    = 1.5
MODEL_LENGTH     = 8e-6

# ---- oscillator start ----
# A current kick into the tank after the first time step starts the oscillator. An .ic on the tank nodes
# instead moves the operating point, which then fails at some bands ("Timestep too small" in x_vco.xq1).
KICK_AMPS        = 1e-3
KICK_START       = 20e-12
KICK_WIDTH       = 50e-12

# divider periods from the edge that makes p to the period that counts it
LATENCY = {"model": 0, "cell": 1}
# filter nodes and the measured capacitance on each
FILTER_NODES = {"x_lf.c1_top": "c1", "cp_out": "c2", "vtune": "c3"}

PROBES = ["xip.ref", "div_clk", "p0", "p1", "p2", "p3", "xip.cp_out", "xip.vtune", "xip.x_lf.c1_top"]
TANK_PROBES = ["xip.ck_p", "xip.ck_n", "xip.mod_p", "xip.mod_n"]

# blocks of nermash_analog that the settling run leaves to the oscillator model
OSCILLATOR_SIDE = ("vco", "coil_pi", "vbuf", "mmd", "retime", "outbuf", "dcc")

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class LoopFailure(RuntimeError):
    """The run gave nothing that can be measured."""


# ============================================================================
# Presets from the model stage
# ============================================================================

def preset(params, frequency):
    """(band, vtune) of the band whose measured curve gives the frequency nearest the window's centre."""
    low, high = params["vcomp_low_v"], params["vcomp_high_v"]
    centre = (low + high) / 2
    found = []
    for band, curve in enumerate(params["curves"]):
        vtune, freq = np.asarray(curve["vtune"]), np.asarray(curve["frequency"])
        if not (np.all(np.diff(freq) > 0) and freq[0] <= frequency <= freq[-1]):
            continue
        setting = float(np.interp(frequency, freq, vtune))
        if low <= setting <= high:
            found.append((abs(setting - centre), band, setting))
    if not found:
        raise LoopFailure(f"no band of the model stage holds {frequency / 1e9:.4f} GHz inside {low:.3f} to {high:.3f} V")
    _, band, setting = min(found)
    return band, setting


def curve_slope(params, band, vtune, span=0.05):
    curve = params["curves"][band]
    f = np.interp([vtune - span, vtune + span], curve["vtune"], curve["frequency"])
    return float((f[1] - f[0]) / (2 * span))


def settings(params, n_int, frac):
    """Band, vtune, pump code and varactor share that the loop starts from."""
    ratio = n_int + frac / 2**24
    band, vtune = preset(params, ratio / T_REF)
    return {"band": band, "vtune": vtune, "icp": model.table_code(ratio), "varactor": params["c_varactor"],
            **{name: params[name] for name in ("r1", "plate_leak_a", "plate_leak_s")}}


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
        "* ---- oscillator and divider fitted to this corner's open-loop run ----",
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


def deck(folder, env, start, release, ref_delay, vtune, tstop, n_int=N_INT, frac=FRAC, fit=None, probes=None):
    """One transient of the IP and its modulator. With a fit, the oscillator side runs on the fitted model."""
    band = [(start["band"] >> k) & 1 for k in range(4)]
    code = [(start["icp"] >> k) & 1 for k in range(3)]
    divider = "model" if fit else "cell"
    # en rst_n b0..b3 icp0..icp2 bleed_en vtune_force dcc_en hi lo vtune
    pins = " ".join(["en", "rst_n"] + ["vdd" if bit else "0" for bit in band + code] + ["bleed_en", "0", "vdd", "hi", "lo", "vtune"])
    (folder / "analog.sp").write_text(analog_top(swap=env["swap"], drop=OSCILLATOR_SIDE if fit else ()))
    probes = probes or PROBES + ([] if fit else TANK_PROBES)
    plate = model.plate_voltage(start, vtune) if "r1" in start else vtune
    kick = (f"ikick xip.tank_n xip.tank_p pwl(0 0 {KICK_START:.3g} 0 {KICK_START + 10e-12:.3g} {KICK_AMPS:.3g}"
            f" {KICK_START + KICK_WIDTH:.3g} {KICK_AMPS:.3g} {KICK_START + KICK_WIDTH + 10e-12:.3g} 0)")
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
        *([] if fit else ["", "* ---- oscillator start ----", kick]),
        "",
        *([] if fit else [HBT_NODESET]),
        # C1's plate starts where its leak holds it in lock, a few mV from vtune when hot, so that the
        # run holds the phase step alone and no step of the plate's voltage with it
        f".ic v(xip.cp_out)={vtune:.5f} v(vtune)={vtune:.5f} v(xip.x_lf.c1_top)={plate:.5f}",
        "* KLU gives the same edges as Sparse here in three quarters of the time; no .noise is run",
        SOLVERS[0],
        f".tran {MAX_STEP[divider]:.3g} {tstop:.6g}",
        ".control",
        "set num_threads=1",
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


# The first solver line of a deck, then the others in this order when its operating point or its first
# time step fails (the ladder of bench.ngspice). In the whole IP the HBTs' self-heating takes a NaN during the
# operating point's Newton steps at some start voltages, which gmin stepping survives, and the first time
# step then fails at x_vco.xq1. Which vtune values fail depends on the solver and the corner
# (doc/notes/loop.md, section on the operating point), so each rung tries another linear solver or a 1 Tohm
# shunt from every node to ground (1.2 pA at vdd against the pump's 22 uS leak).
# The HBTs' thermal nodes start the operating point's Newton steps at no temperature rise. From the kit's
# default guess the self-heating can take a NaN at some netlists (the slow corner's ten-cycle deck failed
# on every solver once the drawn cell and vbuf's larger swing were in it); a nodeset only guides the first
# guess and leaves the solution as it is. At ss, 1.14 V and -40 C the same NaN comes with the nodeset on
# the first four solver lines, and every deck there starts on the fifth, a 10 pA shunt from every node to
# ground (doc/notes/start_ladder.md). The nodeset is a ladder of its own, turned after every solver line.
HBT_GUESS = bench.hbt_guess("xip.x_vco")
HBT_NODESET = HBT_GUESS.rungs[0]

SOLVERS = (
    ".option method=trap klu",
    ".option method=trap",
    ".option rshunt=1e12 method=trap klu",
    ".option rshunt=1e12 method=trap",
    ".option rshunt=1e11 method=trap",
)
LADDER = bench.Ladder("loop", SOLVERS, start_within=KICK_START)
REVERSALS = re.compile(r"(?m)^Error: time reversal \(\S+\) in Icarus Shim VPI!\n")


def simulate(path, first=False):
    """Run ngspice in the deck's folder; return (processor seconds, time reversals of the Icarus shim).
    first: the settling run, which goes ahead of the queue for the machine's cores (bench.core).

    The shim reports a time reversal when the analog solver rejects a step after the modulator has
    advanced. The run goes on, so these lines are counted and printed beside the figures of that run.
    """
    code, output, seconds = ngspice(path, first)
    (path.parent / (path.stem + ".log")).write_text(output)
    if code or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", REVERSALS.sub("", output)):
        raise LoopFailure(f"ngspice failed on {path} (exit {code}); see {path.stem}.log")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", path.read_text())[1])
    if raw.read(path.parent / "loop.raw")["time"][-1] < stop * (1 - 1e-6):
        raise LoopFailure(f"{path.name} stopped before its end time of {stop:.4g} s")
    return seconds, len(REVERSALS.findall(output))


# ============================================================================
# Concurrent runs
# ============================================================================
NGSPICE      = ("ngspice", "-b")
RUNS_AT_ONCE = 3

# live ngspice processes, the bench's stop, and processor seconds by run folder
LIVE = {"lock": threading.Lock(), "stop": threading.Event(), "processes": set(), "seconds": {}}


class RunStopped(LoopFailure):
    """Ended because another run of the bench failed."""


def ngspice(path, first=False):
    """One ngspice process on the deck, on one of the machine's cores: (exit code, output, processor seconds).

    The process is started under the bench's lock, so that a stop either comes before it and it never
    starts, or finds it among the live processes and kills it.
    """
    started = []

    def launch(*args, **options):
        with LIVE["lock"]:
            if LIVE["stop"].is_set():
                raise RunStopped(f"{path} not started, another run failed")
            (path.parent / "loop.raw").unlink(missing_ok=True)
            process = subprocess.Popen(*args, **options)
            LIVE["processes"].add(process.pid)
        started.append(process.pid)
        return process

    try:
        code, output, seconds = bench.ngspice(path.parent, path.name, launch=launch, command=NGSPICE,
                                              ladders=(LADDER, HBT_GUESS), first=first)
    finally:
        with LIVE["lock"]:
            LIVE["processes"].difference_update(started)
    with LIVE["lock"]:
        LIVE["seconds"][path.parent] = LIVE["seconds"].get(path.parent, 0.0) + seconds
        if LIVE["stop"].is_set():
            raise RunStopped(f"{path} ended, another run failed")
    return code, output, seconds


def stop_runs():
    """Set the bench's stop and kill every live ngspice process."""
    with LIVE["lock"]:
        LIVE["stop"].set()
        for pid in LIVE["processes"]:
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


def stop_on_signal(number, frame):
    """A terminated bench takes its ngspice processes with it."""
    stop_runs()
    raise SystemExit(f"loop: ended by signal {number}")


def run_folder(folder, name):
    """Subfolder of the run folder for one run, with its own links to the modulator models."""
    path = Path(folder) / name
    path.mkdir(exist_ok=True)
    links(path)
    return path


def side_by_side(jobs):
    """{name: result} of jobs that each run in a thread of their own.

    The first failure stops the others at once, and once every thread has ended the bench fails with
    each failure that the stop did not cause.
    """
    LIVE["stop"].clear()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        names = {pool.submit(job): name for name, job in jobs.items()}
        for future in as_completed(names):
            try:
                results[names[future]] = future.result()
            except RunStopped:
                print(f"loop: {names[future]} stopped", file=sys.stderr)
            except Exception as error:
                stop_runs()
                failures.append(names[future])
                print(f"loop: {names[future]} failed: {error}", file=sys.stderr)
                if not isinstance(error, (LoopFailure, ValueError)):
                    traceback.print_exception(error)
    if failures:
        raise LoopFailure(f"{', '.join(failures)} failed, {len(jobs) - len(results)} of {len(jobs)} runs gave nothing")
    return results


def run_seconds(folder):
    """cpu_NAME_s of every run folder under the run folder, ngspice processes only."""
    with LIVE["lock"]:
        found = dict(LIVE["seconds"])
    return {f"cpu_{path.name}_s": seconds for path, seconds in found.items() if path.parent == Path(folder)}


# ============================================================================
# Measurements
# ============================================================================

def edges(data, name, level, rising=True):
    return np.asarray(count.crossings(data["time"], data[f"v({name})"], level, rising=rising))


def vco_edges(data):
    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    return np.asarray(count.crossings(data["time"], difference, 0.0, rising=True))


def divider_delay(data, divider):
    """Delay from the oscillator edge that ends each counted period to the divider edge.

    That edge is the first rising oscillator edge after the mmd's output rises, where the retime's first
    flop takes it. The delay is longer than an oscillator period at slow, so it is never read from the
    nearest oscillator edge.
    """
    vco = vco_edges(data)
    mod = np.asarray(count.crossings(data["time"], data["v(xip.mod_p)"] - data["v(xip.mod_n)"], 0.0, rising=True))
    delays = []
    for edge in divider:
        before = mod[mod < edge]
        if len(before) == 0:
            continue
        taken = vco[np.searchsorted(vco, before[-1])]
        delays.append(edge - taken)
    if len(delays) < 2:
        raise LoopFailure(f"divider delay: only {len(delays)} divider edges follow an mmd output edge")
    delays = np.array(delays)
    period = float(np.median(np.diff(vco[-20:])))
    if np.ptp(delays) > period / 4 or not 0 < np.median(delays) < 4 * period:
        raise LoopFailure(f"divider delay: {np.min(delays) * 1e12:.0f} to {np.max(delays) * 1e12:.0f} ps is not one delay")
    return float(np.median(delays))


def applied_ratios(data, divider, vdd):
    """16 + p, read 3 ns after each divider edge when the new p has settled."""
    instants = divider + 3e-9
    instants = instants[instants < data["time"][-1]]
    bits = [data[f"v(p{bit})"] for bit in range(4)]
    return 16 + count.code_at(data["time"], bits, instants, vdd / 2, margin=0.2 * vdd)


def pump_charges(data, reference, settled, ratio, params):
    """Net charge into the filter in a window of one period about each detector event.

    The varactors put a ripple of tens of millivolts at twice the oscillator frequency on vtune and cp_out, so
    each voltage is averaged over three oscillator periods at the window's ends.
    """
    nodes = [f"v({'' if node == 'vtune' else 'xip.'}{node})" for node in FILTER_NODES]
    caps = [params[name] for name in FILTER_NODES.values()]
    return phase.net_charge(data["time"], [data[node] for node in nodes], caps,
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


def count_and_sign(data, release, vdd, latency, settled, ratio, params):
    """Divider counts against the p applied, and cycles whose pump charge has the wrong sign."""
    paired, errors, divider = cycle_errors(data, release, vdd)
    ratios = applied_ratios(data, divider, vdd)
    counts = count.cycles_between(vco_edges(data), divider)
    expected = ratios[:len(ratios) - latency]
    measured = counts[latency:latency + len(expected)]
    usable = min(len(measured), len(expected))
    charges = pump_charges(data, paired, settled, ratio, params)
    keep = np.isfinite(charges)
    # The cycles are judged about this run's own zero-charge error. The settling run's offset, with the
    # fitted divider, lay 67 ps below it at fast and put a cycle 60 ps late on the wrong side.
    zero = phase.zero_charge_error(errors[keep], charges[keep])
    wrong, judged = phase.wrong_sign(errors[keep], charges[keep], zero)
    return {
        "count_errors": count.count_errors(measured[:usable], expected[:usable]),
        "periods": usable,
        "wrong_sign": wrong,
        "sign_cycles": judged,
        "sign_zero_shift_ps": (zero - settled) * 1e12,
    }


def comparison(transistor, modelled):
    """Settling time and overshoot of the two responses, each against its own first error."""
    figures = {}
    for name, errors in (("transistor", transistor), ("model", modelled)):
        times = np.arange(len(errors)) * T_REF
        figures[f"settle_{name}_us"] = phase.settling_time(times, errors, SETTLE_TOLERANCE * abs(errors[0])) * 1e6
        figures[f"overshoot_{name}_pct"] = phase.overshoot(errors) * 100
    figures["settle_error_pct"] = phase.relative_error_pct(figures["settle_model_us"], figures["settle_transistor_us"])
    figures["overshoot_error_pct"] = phase.relative_error_pct(figures["overshoot_model_pct"], figures["overshoot_transistor_pct"])
    return figures


# ============================================================================
# Runs
# ============================================================================

def open_loop(folder, env, start, n_int, frac, tstop=T_OPEN, fit=None, edges_needed=2, settled=T_OPEN / 2):
    """Detector held in reset: oscillator frequency, divider edges and delay, reference path delay."""
    path = deck(folder, env, start, release=2 * tstop, ref_delay=0.0, vtune=start["vtune"], tstop=tstop,
                n_int=n_int, frac=frac, fit=fit)
    seconds, reversals = simulate(path)
    found = {"seconds": seconds, "reversals": reversals}
    data = raw.read(folder / "loop.raw")
    found["divider"] = edges(data, "div_clk", env["vdd"] / 2)
    reference = edges(data, "xip.ref", env["vdd"] / 2)
    if len(found["divider"]) < edges_needed or len(reference) < 2:
        raise LoopFailure(f"open loop: {len(found['divider'])} divider and {len(reference)} reference edges")
    # the sine crosses mid-supply at whole periods; the buffers add their delay
    found["ref_delay"] = float(np.median(reference - np.round(reference / T_REF) * T_REF))
    if fit:
        found["frequency"] = fit["frequency"] + fit["slope"] * (start["vtune"] - fit["vtune"])
        return found
    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    found["frequency"] = tuning.frequency(data["time"], difference, settled, tstop, min_cycles=20)
    if edges_needed > 1:
        found["div_delay"] = divider_delay(data, found["divider"])
    return found


def start_at(folder, env, params, end):
    """Open-loop start at the band that serves one end of the range: (band, frequency error or None)."""
    target = RANGE_ENDS[end]
    ratio = target * T_REF
    n_int = int(ratio)
    frac = round((ratio - n_int) * 2**24)
    band, vtune = preset(params, target)
    try:
        found = open_loop(folder, env, {"band": band, "vtune": vtune, "icp": 3}, n_int, frac, tstop=T_START,
                          edges_needed=1, settled=T_SWING)
    except RunStopped:
        raise
    except (LoopFailure, ValueError) as error:
        print(f"loop: start at {target / 1e9:.3f} GHz, band {band}: {error}", file=sys.stderr)
        return band, None
    error = abs(found["frequency"] / target - 1)
    if error > START_LIMIT:
        print(f"loop: start at {target / 1e9:.3f} GHz, band {band}, gave {found['frequency'] / 1e9:.4f} GHz",
              file=sys.stderr)
    return band, error


def start_figures(results):
    """Bands, failures and worst frequency error of the starts at both ends of the range."""
    figures = {f"start_band_{end}": results[f"start_{end}"][0] for end in RANGE_ENDS}
    errors = [results[f"start_{end}"][1] for end in RANGE_ENDS]
    failures = sum(error is None or error > START_LIMIT for error in errors)
    worst = max([error for error in errors if error is not None], default=0.0)
    return figures | {"start_failures": failures, "start_error_pct": worst * 100}


def fitted(found, start, slope, target, seconds, runs):
    """The oscillator and divider fitted to one open-loop run at start's vtune."""
    delay = found["div_delay"] - 60e-12
    if not delay > 0:
        raise LoopFailure(f"the divider delay of {found['div_delay'] * 1e12:.0f} ps leaves nothing for the model")
    return {"vtune": start["vtune"], "frequency": found["frequency"], "slope": slope, "delay": delay,
            "divider": found["divider"], "ref_path": found["ref_delay"], "seconds": seconds, "runs": runs,
            "target": target, "varactor": start["varactor"]}


def fit_oscillator(folder, env, start, params, n_int, frac):
    """An open-loop transistor run at the model stage's preset, and the band's gain from its measured curve."""
    target = (n_int + frac / 2**24) / T_REF
    slope = curve_slope(params, start["band"], start["vtune"])
    if not slope > 0:
        raise LoopFailure(f"the band's measured gain is {slope / 1e6:.1f} MHz/V; its sign or size is wrong")
    found = open_loop(folder, env, start, n_int, frac, tstop=T_FIT, settled=T_RELEASE)
    return fitted(found, start, slope, target, found["seconds"], 1)


def refit(folder, env, start, fit, n_int, frac):
    """The fit again from a second open-loop run at the vtune that the first puts on target, when the first
    lies more than PRESET_LIMIT off; otherwise the first fit. The ten transistor cycles start from it.
    """
    if abs(fit["frequency"] - fit["target"]) <= PRESET_LIMIT:
        return fit
    start = start | {"vtune": fit["vtune"] + (fit["target"] - fit["frequency"]) / fit["slope"]}
    found = open_loop(folder, env, start, n_int, frac, tstop=T_FIT, settled=T_RELEASE)
    return fitted(found, start, fit["slope"], fit["target"], fit["seconds"] + found["seconds"], 2)


def reference_for(divider, ref_path, after, step):
    """Source phase that puts the reference at the detector ahead of a divider edge by offset and step."""
    edge = divider[np.searchsorted(divider, after)]
    at_detector = edge - BLEED_OFFSET - step
    return at_detector - ref_path, at_detector - T_REF / 2


def model_settling(params, start, ratio):
    """The model's response to the bench's step, and the settling run's length from it."""
    times, errors = model.step_response(params, start["band"], start["icp"], ratio, PHASE_STEP, MODEL_LENGTH)
    settle = phase.settling_time(times - times[0], errors, SETTLE_TOLERANCE * abs(errors[0]))
    cycles = int(np.ceil(SETTLE_MARGIN * settle / T_REF))
    if cycles < 64:
        raise LoopFailure(f"the model settles in {settle * 1e9:.0f} ns, too short for the lock window")
    return cycles * T_REF


def two_run(folder, env, params, start, fit, n_int=N_INT, frac=FRAC):
    ratio = n_int + frac / 2**24
    figures = {"preset_band": start["band"], "preset_icp_code": start["icp"], "kvco_fit_mhz_per_v": fit["slope"] / 1e6,
               "preset_vtune_v": fit["vtune"], "preset_error_mhz": (fit["frequency"] - fit["target"]) / 1e6,
               "div_delay_ps": fit["delay"] * 1e12}
    length = model_settling(params, start, ratio)
    lock_vtune = fit["vtune"] + (fit["target"] - fit["frequency"]) / fit["slope"]
    settle_start = start | {"vtune": lock_vtune}

    # Settling run: transistors up to vtune, fitted oscillator and divider beyond it. It takes the first fit, a
    # line through the measured point whichever side of the target that lies, so it never waits for a second.
    def settling():
        modelled = open_loop(run_folder(folder, "open_model"), env, settle_start, n_int, frac, tstop=T_FIT, fit=fit)
        ref_delay, release = reference_for(modelled["divider"], modelled["ref_delay"], T_RELEASE, PHASE_STEP)
        path = deck(run_folder(folder, "settling"), env, settle_start, release, ref_delay, lock_vtune,
                    release + length, n_int, frac, fit=fit)
        seconds, reversals = simulate(path, first=True)
        return {"path": path, "release": release, "seconds": seconds + modelled["seconds"],
                "reversals": reversals + modelled["reversals"]}

    # ten cycles on transistors, started in lock with the same step, from a second fit where the first is far off
    def cycles():
        near = refit(run_folder(folder, "fit"), env, start, fit, n_int, frac)
        ref_delay, release = reference_for(near["divider"], near["ref_path"], T_RELEASE, PHASE_STEP)
        path = deck(run_folder(folder, "cycles"), env, start | {"vtune": near["vtune"]}, release, ref_delay,
                    near["vtune"], release + SHORT_CYCLES * T_REF, n_int, frac)
        seconds, reversals = simulate(path)
        return {"path": path, "release": release, "seconds": seconds, "reversals": reversals, "fit": near}

    runs = side_by_side({"settling": settling, "cycles": cycles})
    settled, short = runs["settling"], runs["cycles"]
    lock, cleaned = lock_figures(raw.read(settled["path"].parent / "loop.raw"), settled["release"], env["vdd"],
                                 LATENCY["model"], ratio)
    (settled["path"].parent / "loop.raw").rename(folder / "settle.raw")

    # The model takes the step as measured. The modulator's quantization phase at the release edge moves the
    # step by up to an oscillator period from PHASE_STEP, and the reference is placed before that is known.
    transistor = cleaned - np.mean(cleaned[-32:])
    _, response = model.step_response(params, start["band"], start["icp"], ratio, transistor[0], len(cleaned) * T_REF)
    np.save(folder / "phase_error.npy", cleaned)
    np.save(folder / "model_error.npy", response)
    compared = comparison(transistor, response[:len(transistor)])

    # count and sign about the settling run's offset
    signs = count_and_sign(raw.read(short["path"].parent / "loop.raw"), short["release"], env["vdd"], LATENCY["cell"],
                           lock["settled_raw_ps"] * 1e-12, ratio, params)

    return (figures | {"settle_run_us": length * 1e6} | lock | {"settle_time_reversals": settled["reversals"]}
            | compared | signs | {"cosim_time_reversals": short["reversals"]}
            | {"open_loop_runs": short["fit"]["runs"],
               "cycles_preset_error_mhz": (short["fit"]["frequency"] - short["fit"]["target"]) / 1e6}
            | {"cpu_settle_s": settled["seconds"], "cpu_transistor_s": short["fit"]["seconds"] + short["seconds"]})


def whole(folder, env, params, start, fit, n_int=N_INT, frac=FRAC):
    ratio = n_int + frac / 2**24
    fit = refit(run_folder(folder, "fit"), env, start, fit, n_int, frac)
    length = model_settling(params, start, ratio)
    ref_delay, release = reference_for(fit["divider"], fit["ref_path"], T_RELEASE, PHASE_STEP)
    path = deck(run_folder(folder, "whole"), env, start | {"vtune": fit["vtune"]}, release, ref_delay, fit["vtune"],
                release + length, n_int, frac)
    seconds, reversals = simulate(path)
    data = raw.read(path.parent / "loop.raw")
    lock, cleaned = lock_figures(data, release, env["vdd"], LATENCY["cell"], ratio)
    transistor = cleaned - np.mean(cleaned[-32:])
    _, response = model.step_response(params, start["band"], start["icp"], ratio, transistor[0], len(cleaned) * T_REF)
    np.save(folder / "phase_error.npy", cleaned)
    np.save(folder / "model_error.npy", response)
    compared = comparison(transistor, response[:len(cleaned)])
    short = count_and_sign(data, release, env["vdd"], LATENCY["cell"], lock["settled_raw_ps"] * 1e-12, ratio, params)
    (path.parent / "loop.raw").rename(folder / "settle.raw")
    return (lock | compared | short | {"cosim_time_reversals": reversals}
            | {"cpu_transistor_s": fit["seconds"] + seconds})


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
    for name, options in extra:
        parser.add_argument(name, **options)
    args = parser.parse_args()
    env = environment(args)
    folder = Path(args.dir).resolve()
    links(folder)
    return args, env, folder


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    import model_stage

    args, env, folder = arguments(("--stage", {"choices": ("model", "loop"), "required": True}),
                                  ("--form", {"choices": ("whole", "two_run")}))
    # the loop bench needs the corner's parameters only, since the model bench prints the model's rows
    figures, params = model_stage.run(env, folder, model_rows=args.stage == "model")
    if args.stage == "model":
        report(figures | {"start_retries": bench.retries()})
        return
    report(figures)

    params = model.check_params(params)
    form = args.form or FORM
    signal.signal(signal.SIGTERM, stop_on_signal)
    began = time.monotonic()
    start = settings(params, N_INT, FRAC)

    # both starts and the fit, side by side
    first = side_by_side({
        **{f"start_{end}": (lambda end=end: start_at(run_folder(folder, f"start_{end}"), env, params, end))
           for end in RANGE_ENDS},
        "fit": lambda: fit_oscillator(run_folder(folder, "fit"), env, start, params, N_INT, FRAC),
    })
    started = start_figures(first)
    figures = (two_run if form == "two_run" else whole)(folder, env, params, start, first["fit"])

    seconds = run_seconds(folder)
    starts = seconds["cpu_start_low_s"] + seconds["cpu_start_high_s"]
    report(started | {"cpu_start_ends_s": starts} | figures | {"start_retries": bench.retries()}
           | seconds | {"wall_loop_s": time.monotonic() - began} | {f"form_{form}": 1})


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {processor_seconds():.1f}")
    except (LoopFailure, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
