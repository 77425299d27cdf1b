#!/usr/bin/env python3
# ============================================================================
# power.py  supply power of the whole deck in lock at 3.0 GHz
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from nermash import raw  # noqa: E402

N_INT, FRAC = 24, 0
T_AVERAGE = 2 * loop.T_REF


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"])
    loop.links(folder)

    plan = loop.preset(folder, header, netlist, corner, set(), vdd, n_int=N_INT, frac=FRAC)
    stop = plan["release"] + 6 * loop.T_REF
    path = loop.deck(folder, header, netlist, corner, set(), plan["release"], plan["ref_delay"], plan["vtune"], stop,
                     n_int=N_INT, frac=FRAC, probes=["i(vsupply)", "xip.vtune", "xip.ck_p", "xip.ck_n"])
    loop.simulate(path)
    data = raw.read(folder / "loop.raw")

    # whole reference periods at the end of the run
    time, current = data["time"], -data["i(vsupply)"]
    window = time >= stop - T_AVERAGE
    if np.count_nonzero(window) < 100:
        raise loop.LoopFailure("too few points in the averaging window")
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    edges = loop.vco_edges(data)
    late = edges[edges > stop - T_AVERAGE]
    print(f"vco_ghz = {(len(late) - 1) / (late[-1] - late[0]) / 1e9:.5f}")
    print(f"total_mw = {vdd * average * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopFailure, ValueError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
