#!/usr/bin/env python3
# ============================================================================
# noise_runs.py  noise sources at the corner and the jitter
# ============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import bench, noise, raw, tuning  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ---- operating point ----
RATIO       = 24.0
VTUNE_MID   = 0.6
REF_FLOOR   = -150.0       # dBc/Hz at 125 MHz, assumed for the reference clock

# ---- kicks for the impulse sensitivity ----
KICKS       = 16
KICK_Q      = 40e-15       # differential charge of one kick, under 2 % of the tank's
KICK_WIDTH  = 4e-12
T_FIRST     = 8e-9
T_SETTLED   = 5e-9         # start of the unkicked cycles that give the bias points
KICK_CYCLES = 11           # whole periods between kicks, plus 1 / KICKS of one
FIT_BEFORE  = (1.6e-9, 0.05e-9)
FIT_AFTER   = (1.5e-9, 3.5e-9)
HARMONICS   = 5
STEPS_PER_CYCLE = 200

# The sensitivity's mean sets the flicker term and is the first thing a coarser run loses. At fast,
# 100 steps a cycle moved L(1 MHz) by 4 dB, and 12 kicks with three harmonics by 1 dB.

# ---- bias points over the cycle ----
PHASES      = 12

# ---- vbuf loads, farads: first divider cell with the retime clock, and outbuf ----
DIVIDER_INPUT = 60e-15
OUTBUF_INPUT  = 30e-15
PFD_INPUT     = 10e-15

# ---- frequency grids ----
OFFSETS     = np.logspace(3, 8, 101)
NOISE_SWEEP = "dec 5 1e3 1e10"
PUMP_SWEEP  = "dec 10 1e3 1e10"
EDGE_SWEEP  = "dec 10 1e3 1e11"

# ---- oscillator noise groups, by device path in the flattened deck ----
# The tank pair is first so that a device is counted once, in its first group.
OSC_GROUPS = {
    "tank pair": ("xvco.xq1.", "xvco.xq2."),
    "tail":      ("xvco.xmt.", "xvco.xmd.", "xbias."),
    "coil":      ("xcoil.",),
    "vbuf":      ("xvbuf.",),
    "varactor, bank and base bias": ("xvco.",),
}
OSC_NO_FLICKER = ("coil",)
SHARED = ("xvco.xmt.", "xvco.xmd.", "xbias.")

# .noise needs an input source with an AC value; this one drives nothing
NOISE_INPUT = ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
# KLU gives wrong .noise results, so every noise deck holds the Sparse ladder
SPARSE = bench.NOISE.rungs[0]

SOURCES = ("oscillator", "pump", "filter", "reference", "divider", "quantization")


class NoiseFailure(RuntimeError):
    """A noise run gave nothing that can be used."""


# ============================================================================
# ngspice
# ============================================================================

def simulate(folder, name, text):
    """Run one deck in the folder and return its processor seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    code, output, seconds = bench.ngspice(folder, path.name)
    (folder / f"{name}.log").write_text(output)
    if code or re.search(r"(?m)^(Error|ERROR)|simulation\(s\) aborted|Timestep too small", output):
        raise NoiseFailure(f"ngspice failed on {path}; see {name}.log")
    return seconds


def preamble(env, title):
    return [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        f".include {ROOT}/spice/coil_pi.sp",
        "",
    ]


def bits(value, count):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in range(count)]


def oscillator_lines(band, vtune):
    """Bias, oscillator, coil and vbuf, with vbuf's next stages as their input capacitance."""
    b0, b1, b2, b3 = bits(band, 4)
    return [
        "vvdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vtune vtune 0 {vtune:.5f}",
        "",
        "* bias, unused outputs to their loads",
        "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
        "rib2 ib_div2 0 10k",
        "rib3 ib_div3 0 10k",
        "rib4 ib_div4 0 10k",
        "ribd ib_dcc 0 10k",
        "ribc ib_vcomp 0 10k",
        "",
        "* oscillator and tank",
        "xcoil tank_p tank_n vdd coil_pi",
        f"xvco vdd 0 en ib_vco vtune {b0} {b1} {b2} {b3} tank_p tank_n vco",
        "xvbuf vdd 0 ib_vbuf tank_p tank_n div_p div_n out_p out_n vbuf",
        bench.hbt_nodeset("xvco"),
        "",
        "* next stages by their input capacitance; drawn cells here would double the run",
        f"cdp div_p 0 {DIVIDER_INPUT}",
        f"cdn div_n 0 {DIVIDER_INPUT}",
        f"cop out_p 0 {OUTBUF_INPUT}",
        f"con out_n 0 {OUTBUF_INPUT}",
        "rib1 ib_div1 0 10k",
        "ribr ib_retime 0 10k",
        "ribo ib_outbuf 0 10k",
    ]


# ============================================================================
# Impulse sensitivity of the oscillator
# ============================================================================
# The kicks go into ISF_PARTS runs side by side, each from the same start, so that the longest noise run is
# about half as long; each run pays its own start of T_FIRST.
ISF_PARTS = 2


def kick_times(period, part=0):
    """Kicks of one of the ISF_PARTS runs: one a slot, each a further 1/KICKS of a period into the cycle.

    Part p takes the kicks from p * KICKS / ISF_PARTS on of a single run's sequence, each moved earlier by the
    same whole number of slots, so that its first kick falls within a period after T_FIRST and the parts together
    kick at every phase once.
    """
    count = KICKS // ISF_PARTS
    first = part * count
    return np.array([T_FIRST + (first / KICKS + k * (KICK_CYCLES + 1 / KICKS)) * period
                     for k in range(count)])


def isf_deck(env, band, vtune, period, part=0):
    times = kick_times(period, part)
    name = isf_name(part)
    peak = 2 * KICK_Q / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.5g}", f"{start + KICK_WIDTH:.6e} 0"]
    stop = times[-1] + FIT_AFTER[1] + 0.2e-9
    step = period / STEPS_PER_CYCLE
    vdd = env["vdd"]
    lines = preamble(env, "oscillator kicks for the impulse sensitivity") + oscillator_lines(band, vtune) + [
        "",
        "* charge kicks into tank_p, out of tank_n",
        f"ikick tank_n tank_p pwl({' '.join(points)})",
        "",
        f".ic v(tank_p)={vdd + 0.004:.4f} v(tank_n)={vdd - 0.004:.4f}",
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
        f"write {name}.raw v(tank_p) v(tank_n) v(xvco.base_p) v(xvco.base_n) v(div_p) v(div_n)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times, stop


def isf_name(part):
    return "isf" if part == 0 else f"isf_{part}"


def isf_part(folder, env, band, vtune, period, part):
    """(waveform, crossings, kicks, phases, steps, processor seconds) of one kick run."""
    text, kicks, stop = isf_deck(env, band, vtune, period, part)
    name = isf_name(part)
    seconds = simulate(folder, name, text)
    data = raw.read(folder / f"{name}.raw")
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise NoiseFailure(f"{name} run stopped at {time[-1]:.4g} s of {stop:.4g} s")
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    crossings = tuning.crossings(time, tank)
    if len(crossings) < len(kicks) * KICK_CYCLES:
        raise NoiseFailure(f"the oscillator of {name} gave {len(crossings)} crossings; it did not start")
    phases, steps = noise.kick_response(crossings, kicks + KICK_WIDTH / 2, FIT_BEFORE, FIT_AFTER)
    return data, crossings, kicks, phases, steps, seconds


def isf_measure(folder, env, band, vtune, period):
    """Phase step per kicked charge (rad/C) on the PHASES grid, and the bias points there."""
    if KICKS % ISF_PARTS:
        raise NoiseFailure(f"{KICKS} kicks do not split into {ISF_PARTS} runs")
    with ThreadPoolExecutor(max_workers=ISF_PARTS) as pool:
        futures = [pool.submit(isf_part, folder, env, band, vtune, period, part) for part in range(ISF_PARTS)]
    parts = [future.result() for future in futures]
    data, crossings, kicks = parts[0][:3]
    time = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    seconds = sum(part[5] for part in parts)

    # sensitivity from the kicks of every run
    phases = np.concatenate([part[3] for part in parts])
    steps = np.concatenate([part[4] for part in parts])
    coefficients = noise.fourier_fit(phases, steps / KICK_Q, HARMONICS)
    grid = 2 * np.pi * np.arange(PHASES) / PHASES
    isf = noise.fourier_value(coefficients, grid)
    fitted = noise.fourier_value(coefficients, phases)
    residual = float(np.sqrt(np.mean((fitted - steps / KICK_Q) ** 2)) / np.sqrt(np.mean(isf**2)))

    # bias points in the last whole cycle before the first kick
    start = crossings[crossings < kicks[0] - period][-1]
    cycle = crossings[crossings > start][0] - start
    instants = start + grid / (2 * np.pi) * cycle
    nodes = ("v(tank_p)", "v(tank_n)", "v(xvco.base_p)", "v(xvco.base_n)")
    points = np.array([[np.interp(at, time, data[node]) for node in nodes] for at in instants])

    # clock edge at the retime input
    clock = data["v(div_p)"] - data["v(div_n)"]
    rising = tuning.crossings(time, clock)
    rising = rising[(rising > T_SETTLED) & (rising < kicks[0])]
    if len(rising) < 3:
        raise NoiseFailure("vbuf's divider clock has too few edges before the first kick")
    slope = np.gradient(clock, time)
    slew = float(np.median(np.interp(rising, time, slope)))
    common = float(np.mean((data["v(div_p)"] + data["v(div_n)"])[(time > T_SETTLED) & (time < kicks[0])] / 2))

    return {"isf": isf, "points": points, "period": float(np.median(np.diff(crossings[-40:]))),
            "amplitude": float(np.ptp(tank[(time > T_SETTLED) & (time < kicks[0])]) / 2),
            "isf_rms": float(np.sqrt(np.mean(isf**2))), "isf_dc": float(coefficients[0]), "fit_residual": residual,
            "clock_slew": slew, "clock_common": common, "seconds": seconds}


# ============================================================================
# Oscillator device noise at the bias points
# ============================================================================

def held_tank_deck(env, band, vtune, points):
    """.noise of the differential short-circuit current into the held tank, once a bias point."""
    first = points[0]
    lines = preamble(env, "oscillator device noise at bias points of the cycle") + oscillator_lines(band, vtune) + [
        "",
        "* tank held by sources, bases by sources through 1 H so that they stay free at the noise frequencies",
        f"vhp tank_p 0 dc {first[0]:.6f}",
        f"vhn tank_n 0 dc {first[1]:.6f}",
        f"vbp hold_bp 0 dc {first[2]:.6f}",
        f"vbn hold_bn 0 dc {first[3]:.6f}",
        "lbp hold_bp xvco.base_p 1",
        "lbn hold_bn xvco.base_n 1",
        "",
        "* half the difference of the two held currents, one volt an ampere",
        "hsp sense_p 0 vhp 0.5",
        "hsn sense sense_p vhn -0.5",
        *NOISE_INPUT,
        SPARSE,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set sqrnoise",
    ]
    for index, point in enumerate(points):
        lines += [
            f"alter vhp dc = {point[0]:.6f}",
            f"alter vhn dc = {point[1]:.6f}",
            f"alter vbp dc = {point[2]:.6f}",
            f"alter vbn dc = {point[3]:.6f}",
            f"noise v(sense) vinput {NOISE_SWEEP} 1",
            f"setplot noise{2 * index + 1}",
            f"write tank_noise_{index}.raw",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_totals(data):
    """{device path: density} from a noise plot, one vector a device."""
    names = [name for name in data if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        # onoise_q.xvco.xq1.qnpn13g2 -> xvco.xq1.qnpn13g2
        totals[name.split(".", 1)[1] if "." in name else name] = data[name]
    return totals


def group_of(path):
    for group, prefixes in OSC_GROUPS.items():
        if any(path.startswith(prefix) for prefix in prefixes):
            return group
    return None


def loglog(x_new, x, y):
    return 10 ** np.interp(np.log10(x_new), np.log10(x), np.log10(np.maximum(y, 1e-300)))


def oscillator_noise(folder, env, band, vtune, found):
    """Free-running L(f) of each device group (ratio), on OFFSETS."""
    seconds = simulate(folder, "tank_noise", held_tank_deck(env, band, vtune, found["points"]))
    carrier = 1 / found["period"]
    at_carrier, at_offset = {}, {}
    for index in range(PHASES):
        path = folder / f"tank_noise_{index}.raw"
        if not path.exists():
            raise NoiseFailure(f"no noise written at bias point {index}")
        data = raw.read(path)
        total = data["onoise_spectrum"]
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise NoiseFailure(f"bias point {index} gave a noise density that is not positive")
        for device, density in device_totals(data).items():
            if group_of(device) is None:
                continue
            at_carrier.setdefault(device, np.zeros(PHASES))[index] = loglog(carrier, data["frequency"], density)
            at_offset.setdefault(device, np.zeros((PHASES, len(OFFSETS))))[index] = \
                loglog(OFFSETS, data["frequency"], density)

    # A shared source's current goes to the side that conducts, so its sign follows the bases.
    points = found["points"]
    pair_sign = np.where(points[:, 2] >= points[:, 3], 1.0, -1.0)
    spectra = {group: np.zeros(len(OFFSETS)) for group in OSC_GROUPS}
    for device in at_carrier:
        group = group_of(device)
        sign = pair_sign if device.startswith(SHARED) else None
        low = None if group in OSC_NO_FLICKER else at_offset[device]
        spectra[group] += noise.isf_phase_noise(OFFSETS, found["isf"], at_carrier[device], low, sign)
    for group, value in spectra.items():
        if not np.any(value > 0):
            raise NoiseFailure(f"no device of the group {group!r} in the noise listing")
    return spectra, seconds


# ============================================================================
# Pump in lock
# ============================================================================

PUMP_STATES = {          # up, dn
    "idle":  (0, 0),
    "up":    (1, 0),
    "reset": (1, 1),
}

# ---- pump devices by the branches their noise reaches, instance below xcp or xref ----
# The mirror chain to pg and pc sets UP, DN and the bleed. The stack from pg to ng and nc sets DN and
# the bleed alone, so its noise does not cancel at lock.
PUMP_RULES = (
    ("shared",   "xref", r".+"),
    ("shared",   "xcp",  r"xmr0|xmpa0|xmpb0|xrp|xmb\d|xmk\d|x[2-8]|xmf[0-2]"),
    ("dn_bleed", "xcp",  r"xmpa1|xmpb1|xrn|xmnb0|xmna0|xmf[34]"),
    ("up",       "xcp",  r"xmpa2|xmpb2|xmsu\d"),
    ("dn",       "xcp",  r"xmna2|xmnb2|xmsd\d"),
    ("bleed",    "xcp",  r"xmna3|xmnb3|xmsb0"),
    ("buffer",   "xcp",  r"xmbf\d+|xcd"),
    ("hold",     "xcp",  r"xmh[01]|xrh[01]|x1"),
)
PUMP_CLASSES = ("shared", "dn_bleed", "up", "dn", "bleed", "buffer", "hold")
DECK_OWN = ("onoise_rinput",)
TOTAL_TOLERANCE = 0.01


def pump_deck(env, code, vtune):
    vdd = env["vdd"]
    lines = preamble(env, "pump noise in its states in lock") + [
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vbleed bleed_en 0 {vdd}",
        "vforce vtune_force 0 0",
        *[f"vicp{bit} icp{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(3)],
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "",
        "xref vdd 0 en icp_ref pump_ref",
        "xcp vdd 0 up upb dn dnb icp0 icp1 icp2 bleed_en vtune_force icp_ref cp_out cp",
        f"vhold cp_out 0 dc {vtune:.5f}",
        "hsense sense 0 vhold 1",
        *NOISE_INPUT,
        SPARSE,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set sqrnoise",
    ]
    for index, (state, (up, dn)) in enumerate(PUMP_STATES.items()):
        lines += [
            f"alter vup dc = {up * vdd}",
            f"alter vupb dc = {(1 - up) * vdd}",
            f"alter vdn dc = {dn * vdd}",
            f"alter vdnb dc = {(1 - dn) * vdd}",
            "op",
            f"print i(vhold) > pump_{state}.op",
            f"noise v(sense) vinput {PUMP_SWEEP} 1",
            f"setplot noise{2 * index + 1}",
            f"write pump_{state}.raw",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_class_of(device):
    """Class of a pump device path, None for the deck's own input, or a NoiseFailure naming it."""
    if device in DECK_OWN:
        return None
    cell, _, rest = device.partition(".")
    instance = rest.split(".", 1)[0]
    for name, owner, pattern in PUMP_RULES:
        if cell == owner and re.fullmatch(pattern, instance):
            return name
    raise NoiseFailure(f"pump device {device} has no branch class")


def pump_windows(params):
    """UP and DN windows as (start, share) of the reference cycle; both end at the reset."""
    f_ref = 1 / params["t_ref"]
    share_dn = params["reset_delay_s"] * f_ref
    share_up = params["bleed_fraction"] + share_dn
    if not 0 < share_dn < share_up < 1:
        raise NoiseFailure(f"pump windows of {share_up:.3f} and {share_dn:.3f} of a cycle are out of range")
    return (0.0, share_up), (share_up - share_dn, share_dn)


def pump_branches(states, currents, params, offsets=OFFSETS):
    """Pump current density by branch class over the lock cycle (A^2/Hz) on offsets.

    states holds each state's noise plot with its device totals, currents the
    current into cp_out printed in each state (A).
    """
    for state in PUMP_STATES:
        if state not in states or state not in currents:
            raise NoiseFailure(f"pump state {state} has no noise plot or no current")
        if "frequency" not in states[state] or "onoise_spectrum" not in states[state]:
            raise NoiseFailure(f"pump state {state} has no frequency or no total density")
    grid = states["idle"]["frequency"]
    totals = {}
    for state in PUMP_STATES:
        data = states[state]
        if len(data["frequency"]) != len(grid) or not np.allclose(data["frequency"], grid, rtol=1e-9):
            raise NoiseFailure(f"pump state {state} has its own frequency grid")
        totals[state] = device_totals(data)
        if not totals[state]:
            raise NoiseFailure(f"pump state {state} lists no device totals")
        whole = data["onoise_spectrum"]
        listed = sum(totals[state].values())
        if not np.all(np.abs(listed - whole) <= TOTAL_TOLERANCE * whole):
            raise NoiseFailure(f"the device totals of pump state {state} do not add up to its density")
    devices = set(totals["idle"])
    for state in PUMP_STATES:
        if set(totals[state]) != devices:
            missing = sorted(devices ^ set(totals[state]))
            raise NoiseFailure(f"pump state {state} differs in its devices: {', '.join(missing)}")

    bleed = -currents["idle"]
    up = currents["up"] - currents["idle"]
    dn = currents["up"] - currents["reset"]
    if not (bleed > 0 and up > 0 and dn > 0):
        raise NoiseFailure(f"pump currents UP {up:.4g}, DN {dn:.4g} and bleed {bleed:.4g} A are not all positive")
    (up_start, up_share), (dn_start, dn_share) = pump_windows(params)
    f_ref = 1 / params["t_ref"]

    # Per-ampere densities of the shared devices. UP and DN make every band of the net window but its
    # mean, so a shared device is read in the UP state, where it reaches cp_out through UP less the
    # bleed. The stack to ng and nc is read in the reset state, through DN and the bleed together.
    per_ampere = {
        "shared":   ("up", up - bleed),
        "dn_bleed": ("reset", dn + bleed),
    }
    pulses = {
        "shared":   [(up, up_start, up_share), (-dn, dn_start, dn_share), (-bleed, 0.0, 1.0)],
        "dn_bleed": [(-dn, dn_start, dn_share), (-bleed, 0.0, 1.0)],
    }
    own_state = {"up": "up", "dn": "reset", "bleed": "idle"}
    sums = {name: np.zeros_like(grid) for name in PUMP_CLASSES}
    for device in sorted(devices):
        name = pump_class_of(device)
        if name is None:
            if any(np.any(totals[state][device] > 1e-6 * states[state]["onoise_spectrum"]) for state in PUMP_STATES):
                raise NoiseFailure(f"the deck's own {device} reaches cp_out")
            continue
        if name in per_ampere:
            state, current = per_ampere[name]
            sums[name] += totals[state][device] / current**2
        elif name in own_state:
            sums[name] += totals[own_state[name]][device]
        else:
            # The buffer and hold sit on cp_out or the dummy node in every state, so the largest state is taken.
            sums[name] += np.max([totals[state][device] for state in PUMP_STATES], axis=0)
    for name, value in sums.items():
        if not np.any(value > 0):
            raise NoiseFailure(f"no pump device of the class {name!r} in the noise listing")

    # The loop holds the net window's mean at zero, so the shared chain's band about zero offset is dropped.
    return {
        "shared":   noise.pulse_density(offsets, grid, sums["shared"], pulses["shared"], f_ref, skip_mean=True),
        "dn_bleed": noise.pulse_density(offsets, grid, sums["dn_bleed"], pulses["dn_bleed"], f_ref),
        "up":       noise.windowed_density(offsets, grid, sums["up"], up_share, f_ref),
        "dn":       noise.windowed_density(offsets, grid, sums["dn"], dn_share, f_ref),
        "bleed":    loglog(offsets, grid, sums["bleed"]),
        "buffer":   loglog(offsets, grid, sums["buffer"]),
        "hold":     loglog(offsets, grid, sums["hold"]),
    }


def pump_noise(folder, env, code, vtune, params):
    """Pump current density by branch class over the reference cycle (A^2/Hz) on OFFSETS, and the measured Icp."""
    seconds = simulate(folder, "pump_noise", pump_deck(env, code, vtune))
    states, currents = {}, {}
    for state in PUMP_STATES:
        path = folder / f"pump_{state}.raw"
        if not path.exists():
            raise NoiseFailure(f"no pump noise written in state {state}")
        states[state] = raw.read(path)
        if np.any(states[state]["onoise_spectrum"] <= 0):
            raise NoiseFailure(f"pump noise in state {state} is not positive")
        currents[state] = read_print(folder / f"pump_{state}.op", "i(vhold)")
    branches = pump_branches(states, currents, params)
    return branches, currents["up"] - currents["idle"], seconds


def read_print(path, name):
    if not path.exists():
        raise NoiseFailure(f"ngspice printed no {name} to {path.name}")
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0].lower() == name:
            try:
                value = float(fields[-1])
            except ValueError:
                break
            if np.isfinite(value):
                return value
            break
    raise NoiseFailure(f"{path.name} has no value of {name}")


# ============================================================================
# Retime clock stage
# ============================================================================

def edge_deck(env, common):
    lines = preamble(env, "retime clock stage noise at the clock crossing") + [
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
        *[f"rl{index} {node} 0 10k" for index, node in enumerate(
            ("ib_vco", "ib_vbuf", "ib_div1", "ib_div2", "ib_div3", "ib_div4", "ib_outbuf", "ib_dcc", "ib_vcomp"))],
        f"vcm cm 0 dc {common:.5f}",
        "vclk clk_p cm dc 0 ac 1",
        "rclk clk_n cm 1",
        "vdp d_p 0 {vdd}",
        "vdn d_n 0 {vdd - 0.4}",
        "xret vdd 0 ib_retime d_p d_n clk_p clk_n div_clk retime",
        f"cq div_clk 0 {PFD_INPUT}",
        SPARSE,
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        f"noise v(xret.ck_p, xret.ck_n) vclk {EDGE_SWEEP}",
        "setplot noise2",
        "print onoise_total inoise_total > edge_total.txt",
        "setplot noise1",
        "let gain2 = onoise_spectrum[0] / inoise_spectrum[0]",
        "print gain2 > edge_gain.txt",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_jitter(folder, env, found):
    """Timing noise (s rms) that the retime's clock stage adds to every divider edge."""
    seconds = simulate(folder, "edge_noise", edge_deck(env, found["clock_common"]))
    output = read_print(folder / "edge_total.txt", "onoise_total")
    gain2 = read_print(folder / "edge_gain.txt", "gain2")
    if not (output > 0 and gain2 > 0 and found["clock_slew"] > 0):
        raise NoiseFailure("the retime clock stage gave no usable noise, gain or slew")
    return float(np.sqrt(output / gain2) / found["clock_slew"]), seconds


# ============================================================================
# Operating point and loop
# ============================================================================

def operating_point(model, params, ratio):
    """Band whose vtune for the ratio lies nearest mid-range, that vtune, and Kvco there."""
    target = ratio / params["t_ref"]
    best = None
    for band, curve in enumerate(model.curves_of(params)):
        if not curve(curve.x[0]) <= target <= curve(curve.x[-1]):
            continue
        vtune = curve.vtune_for(target)
        if best is None or abs(vtune - VTUNE_MID) < abs(best[1] - VTUNE_MID):
            best = (band, vtune, curve.slope(vtune))
    if best is None:
        raise NoiseFailure(f"no band reaches {target / 1e9:.4f} GHz inside its measured vtune range")
    return best


def temperature(env):
    for line in Path(env["header"]).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise NoiseFailure("the corner's header sets no .temp")


# ============================================================================
# Jitter by source
# ============================================================================

def pump_spectra(pump, icp, ratio, gain):
    """Output L(f) of each pump class (ratio), on OFFSETS."""
    return {name: noise.pump_phase_noise(OFFSETS, density, icp, ratio, gain) for name, density in pump.items()}


def budget_spectra(params, gain, osc, pump, icp, sigma_edge, kvco, celsius, ratio):
    """Output L(f) of every source (ratio), on OFFSETS."""
    f_ref = 1 / params["t_ref"]
    carrier = ratio * f_ref
    filter_values = [params[name] for name in ("r1", "c1", "c2", "r3", "c3")]
    return {
        "oscillator": sum(osc.values()) * noise.high_pass(gain),
        "pump": sum(pump_spectra(pump, icp, ratio, gain).values()),
        "filter": sum(noise.resistor_phase_noise(OFFSETS, which, *filter_values, kvco, gain, celsius)
                      for which in ("r1", "r3")),
        "reference": noise.reference_phase_noise(OFFSETS, REF_FLOOR, ratio, gain),
        "divider": noise.edge_phase_noise(OFFSETS, sigma_edge, f_ref, carrier, gain),
        "quantization": noise.quantization_phase_noise(OFFSETS, f_ref, gain),
    }


def jitter(env, folder, params):
    """Random jitter from 10 kHz to 40 MHz at ratio 24, by source, as an estimate from device noise.

    The transient is noiseless. Its kicks give the oscillator's impulse
    sensitivity, and .noise at fixed bias points gives the densities.
    """
    from nermash import model

    folder = Path(folder)
    decks = folder / "noise"
    decks.mkdir(parents=True, exist_ok=True)
    ratio = RATIO
    params = model.check_params(params)
    band, vtune, kvco = operating_point(model, params, ratio)
    code = model.icp_code_for(ratio)
    icp, leak = model.pump_gain(params, code)
    gain = model.open_loop(params, OFFSETS, icp, kvco, ratio, leak=leak)
    celsius = temperature(env)

    found = isf_measure(decks, env, band, vtune, params["t_ref"] / ratio)
    osc, seconds_osc = oscillator_noise(decks, env, band, vtune, found)
    pump, icp_found, seconds_pump = pump_noise(decks, env, code, vtune, params)
    sigma_edge, seconds_edge = edge_jitter(decks, env, found)

    spectra = budget_spectra(params, gain, osc, pump, icp, sigma_edge, kvco, celsius, ratio)
    branches = pump_spectra(pump, icp, ratio, gain)
    total = sum(spectra.values())
    carrier = ratio / params["t_ref"]
    figures = {"jitter_ps": noise.jitter(OFFSETS, noise.to_dbc(total), carrier) * 1e12}
    for source in SOURCES:
        figures[f"jitter_{source}_ps"] = noise.jitter(OFFSETS, noise.to_dbc(spectra[source]), carrier) * 1e12
    for name in PUMP_CLASSES:
        figures[f"jitter_pump_{name}_ps"] = noise.jitter(OFFSETS, noise.to_dbc(branches[name]), carrier) * 1e12
    free_running = sum(osc.values())
    figures |= {
        "vco_l1mhz_dbc": float(noise.to_dbc(loglog(1e6, OFFSETS, free_running))),
        "isf_run_ghz": 1e-9 / found["period"],
        "vco_isf_rms_rad_per_pc": found["isf_rms"] * 1e-12,
        "vco_isf_dc_rad_per_pc": found["isf_dc"] * 1e-12,
        "vco_isf_fit_residual": found["fit_residual"],
        "retime_edge_jitter_fs": sigma_edge * 1e15,
        "noise_icp_ua": icp_found * 1e6,
        "noise_cpu_s": found["seconds"] + seconds_osc + seconds_pump + seconds_edge,
    }

    np.savez(folder / "phase_noise.npz", offset=OFFSETS, total=noise.to_dbc(total),
             **{source: noise.to_dbc(spectra[source]) for source in SOURCES},
             **{f"vco_{group.replace(' ', '_').replace(',', '')}": noise.to_dbc(value) for group, value in osc.items()},
             **{f"pump_{name}": noise.to_dbc(value) for name, value in branches.items()},
             run=np.array(f"{env['corner']} corner, band {band}, code {code}, ratio {ratio:g}"),
             jitter_ps=figures["jitter_ps"])
    print(f"noise: jitter figures at {env['corner']} are estimates from .noise densities and the kicked "
          f"oscillator's impulse sensitivity, not from a noisy transient", file=sys.stderr)
    return figures
