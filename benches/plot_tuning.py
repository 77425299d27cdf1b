#!/usr/bin/env python3
# ============================================================================
# plot_tuning.py  tuning curves of the vco bench as a small PNG
# ============================================================================
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    curves = defaultdict(list)
    with open(source) as table:
        for row in csv.DictReader(table):
            curves[int(row["band"])].append((float(row["vtune"]), float(row["f_ghz"])))
    if len(curves) != 16:
        raise SystemExit(f"plot_tuning: {len(curves)} bands in {source}, expected 16")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axis.plot([v for v, _ in points], [f for _, f in points], linewidth=0.9, color=plt.cm.viridis(band / 15),
                  label=f"{band}" if band % 3 == 0 else None)
    axis.axhspan(2.925, 3.075, color="0.9", zorder=0)
    axis.axvspan(0.35, 0.85, color="0.95", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning curves of the 16 bands, vco bench at tt (schematic)", fontsize=9)
    axis.legend(title="band", fontsize=7, title_fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py TUNING_CSV PNG")
    main(*sys.argv[1:])
