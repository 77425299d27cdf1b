# ============================================================================
# test_pump.py  pump bench's decks and current bounds
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402

OFFSET      = {0.35: 0.94e-9, 0.6: 1.10e-9, 0.85: 1.34e-9}
CAPACITANCE = {0.35: 522e-15, 0.6: 388e-15, 0.85: 272e-15}


# ---- comparator in the lock run ----
def test_every_lock_copy_holds_the_comparator_on_its_own_vtune():
    lines = pump.lock_deck("header.spice", "cells.spice", OFFSET, CAPACITANCE, "wave.txt").split("\n")
    for point in pump.VTUNE:
        name = pump.tag(point)
        comparators = [line.split() for line in lines if line.startswith(f"xvcomp_{name} ")]
        assert len(comparators) == 1
        pins = comparators[0]
        assert pins[-1] == "vcomp" and pins[1:6] == ["vdd", "0", "en", f"ib_vcomp_{name}", f"vtune_{name}"]
        assert pins[6] == f"ref_{name}"

        biases = [line.split() for line in lines if line.startswith(f"xbias_{name} ")]
        assert len(biases) == 1 and biases[0][-1] == "bias"
        assert biases[0][-2] == f"ib_vcomp_{name}"
        assert len(biases[0]) == 3 + len(pump.BIAS_OUTPUTS) + 2
    assert sum(line.startswith("xvcomp_") for line in lines) == len(pump.VTUNE)


def test_the_comparator_current_is_not_loaded_and_the_others_are():
    lines = pump.comparator("v060")
    loads = [line.split()[1] for line in lines if line.startswith("r")]
    assert "ib_vcomp_v060" not in loads
    assert sorted(loads) == sorted(f"{output}_v060" for output in pump.BIAS_OUTPUTS if output != "ib_vcomp")
