#!/usr/bin/env python3
# ============================================================================
# loop_timing.py  processor time of the whole transistor deck
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from nermash import model, phase  # noqa: E402

T_SAMPLE = 36e-9
DESIGN = loop.ROOT / "tests" / "cases" / "plant_design.json"

# Any band and vtune serve here, since only the processor time is read.
START = {"band": 7, "vtune": 0.6, "icp": 3}


def settling_length():
    """Length of the settling run that the design's own loop would ask for."""
    params = model.load_params(DESIGN)
    ratio = loop.N_INT + loop.FRAC / 2**24
    band, _ = loop.preset(params, ratio / loop.T_REF)
    times, errors = model.step_response(params, band, 3, ratio, loop.PHASE_STEP, loop.MODEL_LENGTH)
    settle = phase.settling_time(times - times[0], errors, loop.SETTLE_TOLERANCE * abs(errors[0]))
    return float(np.ceil(loop.SETTLE_MARGIN * settle / loop.T_REF)) * loop.T_REF


def main():
    _, env, folder = loop.arguments()

    found = loop.open_loop(folder, env, START, loop.N_INT, loop.FRAC, tstop=T_SAMPLE)
    rate = found["seconds"] / (T_SAMPLE * 1e9)
    length = settling_length()
    whole = rate * (loop.T_OPEN + loop.T_RELEASE + length) * 1e9 / 60
    print(f"cpu_s_per_ns = {rate:.3f}")
    print(f"settle_run_us = {length * 1e6:.3f}")
    print(f"whole_run_min = {whole:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopFailure, ValueError) as error:
        print(f"loop_timing: {error}", file=sys.stderr)
        sys.exit(1)
