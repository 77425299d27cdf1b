# ============================================================================
# test_clock.py  divider clock definition and the p drivers
# ============================================================================
import sys
import tomllib
from pathlib import Path

import pytest

from nermash import clock

ROOT = Path(__file__).resolve().parents[1]


# ---- one design minimum ----
def test_vbuf_row_holds_vbuf_to_the_design_minimum():
    config = tomllib.loads((ROOT / "signoff" / "nermash.toml").read_text())
    row = [spec for spec in config["spec"] if spec["name"] == "vbuf_clock_swing"]
    assert len(row) == 1
    assert row[0]["min"] == clock.DESIGN_MIN_PP


def test_both_divider_benches_take_the_shared_definition():
    for name in ("mmd.py", "div23_first.py"):
        text = (ROOT / "benches" / name).read_text()
        assert "clock.source_lines(" in text and "clock.trimmed(" in text
        assert "SOURCE_RES" not in text and "CLOCK_PP" not in text


# ---- trim ----
def test_trim_scales_the_source_to_the_target():
    assert clock.trimmed(0.41, 0.30, target=0.35) == pytest.approx(0.41 * 0.35 / 0.30)
    assert clock.trimmed(0.41, 0.70, target=0.35) == pytest.approx(0.205)


def test_trim_refuses_a_missing_clock():
    for seen in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            clock.trimmed(0.41, seen)


def test_tolerance_catches_a_factor_of_two_and_passes_a_near_value():
    assert not clock.off_target(0.36, target=0.35)
    assert clock.off_target(0.70, target=0.35)
    assert clock.off_target(0.175, target=0.35)


def test_source_sits_at_the_cml_levels_through_the_load_unit():
    lines = clock.source_lines(3.075e9, 0.4, "div_p", "div_n")
    assert "vcp div_p_src 0 sin({vdd-0.2000} 0.2000 3.075000e+09 0 0 0)" in lines
    assert "vcn div_n_src 0 sin({vdd-0.2000} 0.2000 3.075000e+09 0 0 180)" in lines
    assert f"xrcp div_p_src div_p 0 rppd {clock.SOURCE_RES} m=1 b=0" in lines


# ---- p drivers of the mmd bench ----
sys.path.insert(0, str(ROOT / "benches"))
import mmd  # noqa: E402


def driven_codes(pattern):
    """p3 to p0 as the drivers give them with the toggle flop t low and high."""
    codes = []
    for t in (0, 1):
        code = 0
        for line in mmd.p_drivers(pattern):
            name, output, source, kind = line.split()[0], line.split()[1], line.split()[2], line.split()[-1]
            level = {"vdd": 1, "0": 0, "t": t}[source]
            if kind == "sg13g2_inv_1":
                level = 1 - level
            code |= level << int(output[1])
        codes.append(code)
    return tuple(codes)


def test_p_drivers_give_each_pattern_its_two_codes():
    assert driven_codes("23_24") == (7, 8)
    assert driven_codes("20_28") == (4, 12)
    for pattern, codes in mmd.PATTERNS.items():
        assert driven_codes(pattern) == codes
