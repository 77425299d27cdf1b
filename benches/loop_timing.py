#!/usr/bin/env python3
# ============================================================================
# loop_timing.py  processor time of the whole transistor deck
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402

T_SAMPLE = 36e-9


def main():
    _, env, folder = loop.arguments()

    loop.T_OPEN = T_SAMPLE
    found = loop.open_loop(folder, env, loop.PRESET[env["corner"]]["vtune"], loop.N_INT, loop.FRAC)
    rate = found["seconds"] / (T_SAMPLE * 1e9)
    whole = rate * (2 * T_SAMPLE + loop.T_RELEASE + loop.T_SETTLE) * 1e9 / 60
    print(f"cpu_s_per_ns = {rate:.3f}")
    print(f"whole_run_min = {whole:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopFailure, ValueError) as error:
        print(f"loop_timing: {error}", file=sys.stderr)
        sys.exit(1)
