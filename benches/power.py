#!/usr/bin/env python3
# ============================================================================
# power.py  supply power of the whole deck in lock at 3.0 GHz
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import loop  # noqa: E402
from nermash import model, raw, supply, tuning  # noqa: E402

N_INT, FRAC = 24, 0
T_AVERAGE = 2 * loop.T_REF

# vcomp's design thresholds as fractions of vdd; only the centre of the window is used here
WINDOW = (0.29, 0.71)


def start_for(env, folder, target):
    """Band, vtune and pump code for the target, from this run's own sweep of the bands."""
    plateaus, table, seconds = blocks.tuning_run(env, folder)
    params = {"curves": blocks.band_curves(plateaus, table),
              "vcomp_low_v": WINDOW[0] * env["vdd"], "vcomp_high_v": WINDOW[1] * env["vdd"]}
    band, vtune = loop.preset(params, target)
    slope = loop.curve_slope(params, band, vtune)
    return {"band": band, "vtune": vtune, "icp": model.table_code(N_INT + FRAC / 2**24)}, slope, seconds


def main():
    _, env, folder = loop.arguments()

    # one open-loop run to find vtune for 3.0 GHz, then the loop closed for four reference periods
    target = N_INT / loop.T_REF
    start, slope, seconds = start_for(env, folder, target)
    found = loop.open_loop(folder, env, start, N_INT, FRAC)
    seconds += found["seconds"]
    vtune = start["vtune"] + (target - found["frequency"]) / slope
    ref_delay, release = loop.reference_for(found["divider"], found["ref_delay"], loop.T_RELEASE, 0.0)
    stop = release + 4 * loop.T_REF
    path = loop.deck(folder, env, start, release, ref_delay, vtune, stop, N_INT, FRAC,
                     probes=["i(vsupply)", "xip.ck_p", "xip.ck_n"])
    seconds += loop.simulate(path)[0]
    data = raw.read(folder / "loop.raw")

    difference = data["v(xip.ck_p)"] - data["v(xip.ck_n)"]
    print(f"vco_ghz = {tuning.frequency(data['time'], difference, stop - T_AVERAGE, stop) / 1e9:.5f}")
    power = supply.mean_power(data["time"], -data["i(vsupply)"], env["vdd"], stop - T_AVERAGE)
    print(f"total_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopFailure, blocks.BlockError, ValueError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
