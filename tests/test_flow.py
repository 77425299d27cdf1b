# ============================================================================
# test_flow.py  report parsers of the flow bench
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

SESSION = """\
[INFO ODB-0227] LEF file: sg13g2_stdcell.lef
worst slack max 0.4310
worst slack min 0.0875
nermash max_slew 0
nermash max_capacitance 2
nermash max_fanout 1
"""

DRC_REPORT = """\
violation type: Short
    srcs: net1 net2
    bbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer Metal2
violation type: Metal2.b
    srcs: net3
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2
violation type: Short
    srcs: net4 net5
    bbox = ( 3.0, 4.0 ) - ( 3.1, 4.1 ) on Layer Metal3
"""


# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

def test_setup_and_hold_are_read_each_from_its_own_line():
    setup, hold = flow.worst_slacks(SESSION)
    assert setup == pytest.approx(0.4310)
    assert hold == pytest.approx(0.0875)


def test_swapped_lines_keep_setup_and_hold_apart():
    swapped = "worst slack min -0.2000\nworst slack max 1.5000\n"
    assert flow.worst_slacks(swapped) == (pytest.approx(1.5), pytest.approx(-0.2))


@pytest.mark.parametrize("text", [
    "worst slack max 0.43\n",
    "worst slack min 0.08\n",
    "",
    "worst slack max INF?\nworst slack min 0.08\n",
    "worst slack max 0.4\nworst slack max 0.5\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_raises(text):
    with pytest.raises(flow.FigureError):
        flow.worst_slacks(text)


# ----------------------------------------------------------------------------
# Tagged figures
# ----------------------------------------------------------------------------

def test_tagged_figures_are_read_by_name():
    figures = flow.tagged(SESSION)
    assert figures == {"max_slew": 0, "max_capacitance": 2, "max_fanout": 1}


def test_missing_figure_raises():
    with pytest.raises(flow.FigureError, match="antenna"):
        flow.need(flow.tagged(SESSION), "antenna")


def test_garbled_figure_raises():
    with pytest.raises(flow.FigureError):
        flow.tagged("nermash antenna many\n")


def test_repeated_figure_raises():
    with pytest.raises(flow.FigureError):
        flow.tagged("nermash cells 10\nnermash cells 12\n")


# ----------------------------------------------------------------------------
# Router DRC report
# ----------------------------------------------------------------------------

def test_drc_report_counts_each_violation():
    assert flow.drc_count(DRC_REPORT) == 3


def test_empty_drc_report_is_clean():
    assert flow.drc_count("") == 0


def test_unreadable_drc_report_raises():
    with pytest.raises(flow.FigureError):
        flow.drc_count("Short at ( 10.5, 20.1 ) on Metal2\n")


# ----------------------------------------------------------------------------
# Worst of the corners
# ----------------------------------------------------------------------------

def test_worst_is_the_least_in_either_order():
    assert flow.worst({"slow": -0.3, "fast": 0.2}) == ("slow", -0.3)
    assert flow.worst({"slow": 0.2, "fast": -0.3}) == ("fast", -0.3)


def test_worst_of_nothing_raises():
    with pytest.raises(flow.FigureError):
        flow.worst({})


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def test_flow_reads_the_logic_benchs_sources_in_order():
    text = (ROOT / "flow" / "config.mk").read_text()
    listed = re.search(r"VERILOG_FILES\s*=\s*\$\(addprefix \$\(RTL_DIR\)/, \\\n(.*?)\)\n", text, re.S)
    assert listed, "config.mk lists no VERILOG_FILES"
    logic_lock = (ROOT / "benches" / "logic_lock.py").read_text()
    names = re.search(r"RTL = \[ROOT / \"rtl\" / name for name in \((.*?)\)\]", logic_lock, re.S)
    assert names, "logic_lock.py lists no RTL"
    assert [name for name in listed[1].split() if name != "\\"] == re.findall(r'"([^"]+)"', names[1])
