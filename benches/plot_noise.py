#!/usr/bin/env python3
# ============================================================================
# plot_noise.py  estimated phase noise by source
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("oscillator", "pump", "filter", "reference", "divider", "quantization")


def load(path):
    path = Path(path)
    if not path.exists():
        sys.exit(f"plot_noise: {path} does not exist")
    data = np.load(path)
    missing = [name for name in ("offset", "total", "run", "jitter_ps", *SOURCES) if name not in data.files]
    if missing:
        sys.exit(f"plot_noise: {path} lacks {', '.join(missing)}")
    offset = data["offset"]
    for name in ("total", *SOURCES):
        if data[name].shape != offset.shape or not np.all(np.isfinite(data[name])):
            sys.exit(f"plot_noise: {name} in {path} is garbled")
    return data


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUN/phase_noise.npz doc/phase_noise.png")
    data = load(sys.argv[1])
    offset = data["offset"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axes.semilogx(offset, data[name], linewidth=1.0, label=name)
    axes.semilogx(offset, data["total"], color="black", linewidth=1.8, label="total")
    axes.axvspan(10e3, 40e6, color="0.92", zorder=0)

    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.set_title(f"Phase noise estimate, {data['run']}\n"
                   f"{float(data['jitter_ps']):.2f} ps rms from 10 kHz to 40 MHz (model with .noise and ISF)",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
