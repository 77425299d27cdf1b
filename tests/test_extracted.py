# ============================================================================
# test_extracted.py  tiny couplings of the extracted cell lumped to vss
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import extracted  # noqa: E402

NETLIST = """.subckt cell vdd vss a b
Cw0 a b 5e-17
Cw1 a b 2e-16
Cw2 a vss 3e-18
X1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_couplings_under_the_limit_go_to_both_nets_and_the_rest_stay():
    text, moved = extracted.lumped(NETLIST)
    assert moved == 1
    assert "Cw0a a vss 5e-17" in text and "Cw0b b vss 5e-17" in text
    assert "Cw1 a b 2e-16" in text and "Cw2 a vss 3e-18" in text
    assert "X1 a b vss vss sg13_lv_nmos" in text


def test_each_lumped_coupling_loads_both_nets_with_its_value():
    text, _ = extracted.lumped(NETLIST)
    before = sum(float(line.split()[3]) for line in NETLIST.splitlines() if line.startswith("C"))
    after = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))
    assert after == pytest.approx(before + 5e-17)


def test_a_netlist_without_capacitors_or_with_a_garbled_value_fails():
    with pytest.raises(ValueError):
        extracted.lumped(".subckt cell a b\nX1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError):
        extracted.lumped(".subckt cell a b\nCw0 a b 5x\n.ends\n")
