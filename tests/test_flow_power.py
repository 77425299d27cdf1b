# ============================================================================
# test_flow_power.py  reports and VCD reading of the logic's power
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow_power  # noqa: E402

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.000000e-03 2.000000e-05 2.000000e-07 3.020200e-03  80.0%
Combinational        5.000000e-04 2.500000e-04 3.000000e-07 7.503000e-04  19.9%
Clock                4.000000e-06 6.000000e-06 1.000000e-10 1.000010e-05   0.3%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.504000e-03 2.760000e-04 5.001000e-07 3.780500e-03 100.0%
                            92.7%         7.3%         0.0%
"""

ANNOTATION = """\
vcd         10261
unannotated    12
"""

VCD = """\
$date today $end
$timescale {timescale} $end
$scope module nermash_logic $end
$var wire 1 ! div_clk $end
$var wire 1 " ref_clk $end
$scope module inner $end
$var wire 1 # div_clk $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
$end
{changes}
"""


def vcd_text(periods, timescale="1ns", code="!"):
    """Clock of code rising at 0, 10, 20 ... and falling 5 later, with the inner div_clk toggling twice as
    often and ref_clk once."""
    lines = []
    for index in range(periods):
        lines += [f"#{10 * index + 2}", f"1{code}", "1#", f"#{10 * index + 5}", "0#", f"#{10 * index + 7}",
                  f"0{code}", "1#", f"#{10 * index + 9}", "0#"]
    lines += ["#25", '1"', f"#{10 * periods}"]
    return VCD.format(timescale=timescale, changes="\n".join(lines))


# ----------------------------------------------------------------------------
# report_power
# ----------------------------------------------------------------------------

def test_total_is_read_in_milliwatts():
    rows = flow_power.parse_power(REPORT)
    internal, switching, leakage, total = rows["Total"]
    assert total == pytest.approx(3.7805)
    assert internal == pytest.approx(3.504)
    assert switching == pytest.approx(0.276)
    assert leakage == pytest.approx(5.001e-4)
    assert rows["Clock"][3] == pytest.approx(1.00001e-2)


def test_rows_are_not_swapped():
    rows = flow_power.parse_power(REPORT)
    assert rows["Sequential"][3] == pytest.approx(3.0202)
    assert rows["Combinational"][3] == pytest.approx(0.7503)


def test_milliwatt_heading_is_not_scaled_again():
    text = REPORT.replace("(Watts)", "(mW)")
    assert flow_power.parse_power(text)["Total"][3] == pytest.approx(3.7805e-3)


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    REPORT.replace("(Watts)", "(furlongs)"),
    REPORT.replace("(Watts)", ""),
    REPORT.replace("Total                3.504000e-03", "Total                3.5O4000e-03"),
    REPORT.replace("3.780500e-03 100.0%", "3.780500e-02 100.0%"),
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")),
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Clock")),
    REPORT.replace("7.503000e-04  19.9%", "7.503000e-04"),
])
def test_missing_or_garbled_report_raises(text):
    with pytest.raises(flow_power.PowerError):
        flow_power.parse_power(text)


def test_annotation_counts():
    assert flow_power.parse_annotation(ANNOTATION) == (10261, 12)


@pytest.mark.parametrize("text", ["", "vcd 10261\n", "unannotated 4\n", "vcd  x\nunannotated 4\n"])
def test_missing_annotation_raises(text):
    with pytest.raises(flow_power.PowerError):
        flow_power.parse_annotation(text)


def test_sections_of_the_log():
    text = "noise\n==== annotation\nvcd 3\n==== timed\nTotal\n"
    assert flow_power.sections(text) == {"annotation": "vcd 3\n", "timed": "Total\n"}


# ----------------------------------------------------------------------------
# VCD clock rate
# ----------------------------------------------------------------------------

def test_clock_edges_and_span(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text(8))
    edges, seconds = flow_power.vcd_clock(path, "div_clk")
    assert edges == 8
    assert seconds == pytest.approx(80e-9)


def test_other_clock_is_told_apart(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text(8))
    assert flow_power.vcd_clock(path, "ref_clk") == (1, pytest.approx(80e-9))


def test_timescale_is_applied(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text(8, timescale="10 ps"))
    assert flow_power.vcd_clock(path, "div_clk")[1] == pytest.approx(800e-12)


@pytest.mark.parametrize("text", [
    vcd_text(4).replace("div_clk", "clk"),
    vcd_text(4).replace("$timescale 1ns $end\n", ""),
    vcd_text(4).replace("1ns", "3ns"),
    vcd_text(4).replace("$enddefinitions $end", ""),
    vcd_text(4).split("$dumpvars")[0],
])
def test_garbled_vcd_raises(tmp_path, text):
    path = tmp_path / "a.vcd"
    path.write_text(text)
    with pytest.raises(flow_power.PowerError):
        flow_power.vcd_clock(path, "div_clk")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def test_missing_netlist_raises(tmp_path):
    sdc = tmp_path / "a.sdc"
    sdc.write_text("create_clock -period 6.25 [get_ports div_clk]\n")
    with pytest.raises(flow_power.PowerError):
        flow_power.measure(netlist=tmp_path / "none.v", spef=None, sdc=sdc, folder=tmp_path / "power")


def test_unlocked_case_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_power.logic_lock, "build_netlist", lambda folder, sources, top: folder)
    monkeypatch.setattr(flow_power.logic_lock, "lock_cases", lambda *arguments, **options: {
        "lock_24p0": {"locked": False, "lock_time_us": None}})
    with pytest.raises(flow_power.PowerError, match="did not lock"):
        flow_power.simulate(tmp_path / "a.v", tmp_path)


def test_locked_case_without_vcd_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_power.logic_lock, "build_netlist", lambda folder, sources, top: folder)
    monkeypatch.setattr(flow_power.logic_lock, "lock_cases", lambda *arguments, **options: {
        "lock_24p0": {"locked": True, "lock_time_us": 4.0}})
    with pytest.raises(flow_power.PowerError, match="no VCD"):
        flow_power.simulate(tmp_path / "a.v", tmp_path)


def test_script_carries_the_scale():
    text = flow_power.STA_SCRIPT.format(liberty="a.lib", netlist="a.v", top="nermash_logic", sdc="a.sdc",
                                        vcd="a.vcd", scope="nermash_logic", spef="", div_clock="div_clk",
                                        scale="1.328", div_period="6.2500")
    assert text.index("set div_period 6.2500") < text.index("source a.sdc") < text.index("read_vcd")
    assert "$density * 1.328 * 1e-9" in text
    assert "read_vcd -scope nermash_logic a.vcd" in text
    assert text.index("==== recorded") < text.index("set_power_activity") < text.index("==== timed")


def test_dumping_runner_keeps_vcd(tmp_path):
    runner = flow_power.logic_lock.DumpingIcarus()
    runner.pre_cmd, runner.plusargs, runner.waves, runner.gui, runner.test_args = None, ["+a"], False, False, []
    runner.build_dir = tmp_path
    command = runner._test_command()[0]
    assert "-vcd" in command and "-none" not in command
