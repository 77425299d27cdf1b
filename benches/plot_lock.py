#!/usr/bin/env python3
# ============================================================================
# plot_lock.py  lock transient of the loop bench as a small PNG
# ============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nermash import raw  # noqa: E402

T_REF = 8e-9


def main(folder, target):
    folder = Path(folder)
    data = raw.read(folder / "settle.raw")
    cleaned = np.load(folder / "phase_error.npy")
    modelled = np.load(folder / "model_error.npy")[:len(cleaned)]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)

    # phase error, both referred to their own settled value
    top.plot(np.arange(len(cleaned)) * T_REF * 1e6, (cleaned - cleaned[-32:].mean()) * 1e12, ".", markersize=2,
             color="tab:blue", label="transistors, fitted oscillator")
    top.plot(np.arange(len(modelled)) * T_REF * 1e6, modelled * 1e12, linewidth=1.0, color="tab:red",
             label="phase-domain model")
    top.axhline(0, color="0.5", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Phase step at {folder.name}, settling run of the loop bench", fontsize=9)
    top.legend(fontsize=7, loc="upper right")

    # vtune from the release on
    release = data["time"][-1] - len(cleaned) * T_REF
    keep = data["time"] >= release
    bottom.plot((data["time"][keep] - release) * 1e6, data["v(vtune)"][keep], linewidth=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time after release (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER PNG")
    main(*sys.argv[1:])
