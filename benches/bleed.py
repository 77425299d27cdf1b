#!/usr/bin/env python3
# ============================================================================
# bleed.py  static offset of the pump, from the offset sweep alone
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pump  # noqa: E402
from nermash.bench import processor_seconds, retries  # noqa: E402


def main():
    folder = Path(pump.env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    sweep, ratio, _ = pump.offset_sweep(folder, pump.env("SIGNOFF_HEADER"), pump.env("SIGNOFF_NETLIST"),
                                        float(pump.env("SIGNOFF_VDD")))

    offset = {point: sweep[point]["offset"] for point in pump.VTUNE}
    for point in pump.VTUNE:
        print(f"offset_{pump.tag(point)}_ps = {offset[point] * 1e12:.1f}")
    print(f"offset_min_ps = {min(offset.values()) * 1e12:.1f}")
    print(f"sweep_settling_ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
