#!/usr/bin/env python3
# ============================================================================
# power.py  supply power of the whole deck in lock at 3.0 GHz
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402
from nermash import bench, model, raw, supply, tuning  # noqa: E402

N_INT, FRAC = 24, 0
T_AVERAGE   = 2 * loop.T_REF
T_LOCKED    = 3 * loop.T_REF

# The open run must hold the divider edge that follows T_RELEASE, and 20 oscillator periods after the
# loop bench's settling time of T_OPEN / 2.
T_OPEN_STOP = loop.T_RELEASE + loop.T_REF + 2e-9

# vcomp's design thresholds as fractions of vdd; only the centre of the window is used here
WINDOW = (0.29, 0.71)


# ============================================================================
# Band and vtune for the target
# ============================================================================

def schedule(points):
    """Plateaus (band, vtune, start, stop) and PWL points of a run through the bands of points, in order,
    each at its own list of vtune, with the vco bench's dwell times."""
    bands = sorted(points)
    bits = {bit: [(0.0, (bands[0] >> bit) & 1)] for bit in range(4)}
    tune = [(0.0, points[bands[0]][0])]
    plateaus = []
    time = vco.T_START
    for band in bands:
        for bit in range(4):
            bits[bit] += [(time, bits[bit][-1][1]), (time + vco.T_EDGE, (band >> bit) & 1)]
        tune += [(time, tune[-1][1]), (time + vco.T_EDGE, points[band][0])]
        time += vco.T_BAND_8 if band == 8 else vco.T_BAND
        for vtune in points[band]:
            tune += [(time, tune[-1][1]), (time + vco.T_EDGE, vtune)]
            plateaus.append((band, vtune, time + vco.T_SETTLE, time + vco.T_SETTLE + vco.T_MEASURE))
            time += vco.T_SETTLE + vco.T_MEASURE
    return plateaus, bits, tune, time


def band_run(env, folder, name, points):
    """Frequency at every (band, vtune) of points, from one transient of the vco bench's deck."""
    plateaus, bits, tune, stop = schedule(points)
    text = vco.deck(env["header"], env["netlist"], Path(folder), bits, tune, stop, env["vdd"])
    text = text.replace("vco_wave.txt", f"{name}_wave.txt")
    _, seconds = blocks.simulate(folder, name, text)
    table = blocks.read_table(Path(folder) / f"{name}_wave.txt", 10)
    if table[-1, 0] < 0.999 * stop:
        raise blocks.BlockError(f"{name} stopped at {table[-1, 0]:.3e} s of {stop:.3e} s")

    time, tank = table[:, 0], table[:, 1] - table[:, 2]
    found = {}
    for band, vtune, start, end in plateaus:
        try:
            found[band, vtune] = tuning.frequency(time, tank, start, end, min_cycles=3)
        except ValueError as error:
            raise blocks.BlockError(f"band {band} at {vtune} V does not oscillate ({error})") from None
    return found, seconds


def candidates(centre, target):
    """Bands whose curve can hold the target nearest the window's centre, from each band's frequency there.

    A band's frequency rises with vtune and falls with the band at every vtune, so the band just above the
    target at the centre and the band just below it are the only ones that reach it closest to the centre.
    """
    frequency = np.array([centre[band] for band in vco.BANDS])
    if np.any(np.diff(frequency) >= 0):
        return None
    above = int(np.count_nonzero(frequency >= target))
    return [band for band in (above - 1, above) if band in vco.BANDS]


def start_for(env, folder, target):
    """Band, vtune and pump code for the target, from this run's own curves of the bands that can hold it."""
    centre, seconds = band_run(env, folder, "band_scan", {band: [vco.MID] for band in vco.BANDS})
    bands = candidates({band: centre[band, vco.MID] for band in vco.BANDS}, target)

    # bands out of order at the centre leave no shortcut, so every band is swept
    if bands is None:
        plateaus, table, more = blocks.tuning_run(env, folder)
        curves = blocks.band_curves(plateaus, table)
        bands = list(vco.BANDS)
    else:
        found, more = band_run(env, folder, "band_sweep", {band: vco.VTUNE for band in bands})
        curves = [{"vtune": list(vco.VTUNE), "frequency": [found[band, vtune] for vtune in vco.VTUNE]}
                  for band in bands]
    seconds += more

    params = {"curves": curves, "vcomp_low_v": WINDOW[0] * env["vdd"], "vcomp_high_v": WINDOW[1] * env["vdd"]}
    index, vtune = loop.preset(params, target)
    slope = loop.curve_slope(params, index, vtune)
    start = {"band": bands[index], "vtune": vtune, "icp": model.table_code(N_INT + FRAC / 2**24)}
    return start, slope, seconds


# ============================================================================
# Power in lock
# ============================================================================

def main():
    _, env, folder = loop.arguments()

    # one open-loop run to find vtune for 3.0 GHz, then the loop closed for three reference periods
    target = N_INT / loop.T_REF
    start, slope, seconds_bands = start_for(env, folder, target)
    found = loop.open_loop(folder, env, start, N_INT, FRAC, tstop=T_OPEN_STOP, settled=loop.T_OPEN / 2)
    if not found["divider"][-1] > loop.T_RELEASE:
        raise loop.LoopFailure(f"no divider edge after {loop.T_RELEASE * 1e9:.0f} ns in the open run")
    vtune = start["vtune"] + (target - found["frequency"]) / slope
    ref_delay, release = loop.reference_for(found["divider"], found["ref_delay"], loop.T_RELEASE, 0.0)
    stop = release + T_LOCKED
    path = loop.deck(folder, env, start, release, ref_delay, vtune, stop, N_INT, FRAC,
                     probes=["i(vsupply)", "xip.ck_p", "xip.ck_n"])
    seconds_closed = loop.simulate(path)[0]
    data = raw.read(folder / "loop.raw")

    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    print(f"preset_band = {start['band']}")
    print(f"preset_vtune_v = {start['vtune']:.4f}")
    print(f"vco_ghz = {tuning.frequency(data['time'], difference, stop - T_AVERAGE, stop) / 1e9:.5f}")
    power = supply.mean_power(data["time"], -data["i(vsupply)"], env["vdd"], stop - T_AVERAGE)
    print(f"total_mw = {power * 1e3:.4f}")
    print(f"cpu_bands_s = {seconds_bands:.1f}")
    print(f"cpu_open_s = {found['seconds']:.1f}")
    print(f"cpu_closed_s = {seconds_closed:.1f}")
    print(f"start_retries = {bench.retries()}")
    print(f"cpu_s = {seconds_bands + found['seconds'] + seconds_closed:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopFailure, blocks.BlockError, ValueError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
