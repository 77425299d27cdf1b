#!/usr/bin/env python3
# ============================================================================
# flow.py  control logic through ORFS, timed at both corners
# ============================================================================

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nermash.bench import core, processor_seconds  # noqa: E402

DESIGN = "nermash_logic"
PLATFORM = "ihp-sg13g2"
SDC = ROOT / "flow" / "constraint.sdc"
LIBRARY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"

# corner: Liberty and div_clk period in ns
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 6.25),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 6.0),
}
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
ROUTING = ("drc", "antenna", "unrouted")


class FigureError(RuntimeError):
    """A figure that a report does not hold, or holds in a form that can't be read."""


# ============================================================================
# Parsers
# ============================================================================

def numbers(pattern, text, what):
    """{name: number} of the (name, value) pairs that pattern finds; a name found twice or a value that is no
    number raises."""
    found = {}
    for name, value in re.findall(pattern, text):
        if name in found:
            raise FigureError(f"{what} {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"{what} {name} reads {value!r}") from None
    return found


def worst_slacks(text):
    """(setup, hold) in ns from the two lines of report_worst_slack -max and -min."""
    found = numbers(r"(?m)^worst slack (max|min) (\S+)\s*$", text, "worst slack")
    for side in ("max", "min"):
        if side not in found:
            raise FigureError(f"no worst slack {side} in the timing session's output")
    return found["max"], found["min"]


def tagged(text):
    """{name: number} of the session's own 'nermash NAME VALUE' lines."""
    return numbers(r"(?m)^nermash (\w+) (\S+)\s*$", text, "figure")


def need(figures, name):
    if name not in figures:
        raise FigureError(f"{name} is missing from the timing session's output")
    return figures[name]


def drc_count(text):
    """Violations in the detailed router's DRC report: one 'violation type' line each."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FigureError("the DRC report holds text but no violation it can read")
    return count


def worst(values):
    """(corner, value) of the least value of {corner: value}."""
    if not values:
        raise FigureError("no corner to pick a worst from")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


# ============================================================================
# Timing session
# ============================================================================

SESSION = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set div_period {period}
set ::clock_tree_built 1
source {sdc}
# the SDC's set_load is timed wrongly until the SPEF is read again
read_spef {spef}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {folder}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {folder}/hold_{corner}.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > {folder}/electrical_{corner}.rpt
check_setup -verbose > {folder}/check_setup_{corner}.rpt
report_checks -to [get_ports {{p[*]}}] -digits 3 > {folder}/p_{corner}.rpt
report_checks -from [get_clocks ref_clk] -to [get_clocks div_clk] -group_path_count 100 -format end -digits 3 \
    > {folder}/crossings_{corner}.rpt
report_checks -from [get_clocks div_clk] -to [get_clocks ref_clk] -group_path_count 100 -format end -digits 3 \
    >> {folder}/crossings_{corner}.rpt
report_clock_skew -digits 3 > {folder}/clock_skew_{corner}.rpt
report_clock_latency -digits 3 > {folder}/clock_latency_{corner}.rpt

puts "nermash max_slew [sta::max_slew_violation_count]"
puts "nermash max_capacitance [sta::max_capacitance_violation_count]"
puts "nermash max_fanout [sta::max_fanout_violation_count]"
"""

# Antennas, unrouted nets and the cells are the same at every corner, so the slow session counts them.
LAYOUT = """\
check_antennas -report_file {folder}/antenna.rpt

set unrouted 0
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach net [$block getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
foreach instance [$block getInsts] {{
    set master [$instance getMaster]
    if {{[$master isFiller]}} continue
    incr cells
    set area [expr {{$area + [$master getWidth] * [$master getHeight]}}]
}}
set micron [[$block getTech] getDbUnitsPerMicron]
puts "nermash antenna [ant::antenna_violation_count]"
puts "nermash unrouted $unrouted"
puts "nermash cells $cells"
puts "nermash area_um2 [format %.1f [expr {{$area / $micron / $micron}}]]"
"""


def time_corner(corner, results, folder):
    """Figures of one corner's openroad session on the final layout."""
    liberty, period = CORNERS[corner]
    text = SESSION.format(odb=results / "6_final.odb", liberty=LIBRARY / liberty, spef=results / "6_final.spef",
                          period=period, sdc=SDC, folder=folder, corner=corner)
    if corner == "slow":
        text += LAYOUT.format(folder=folder)
    script = folder / f"timing_{corner}.tcl"
    script.write_text(text + "exit\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, cwd=folder)
    (folder / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FigureError(f"the {corner} timing session exited with {run.returncode}, see timing_{corner}.log")
    figures = tagged(run.stdout)
    figures["setup"], figures["hold"] = worst_slacks(run.stdout)
    return figures


# ============================================================================
# Bench
# ============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"

    # Flow on two cores
    # The first core() is the run's own core and the nested one waits for a free extra one, so NUM_CORES is 2.
    start, processor = time.monotonic(), processor_seconds()
    with core(), core(), open(folder / "flow.log", "w") as log:
        status = subprocess.run([str(ROOT / "flow" / "run"), str(folder)], stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "NUM_CORES": "2"}).returncode
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_s = {processor_seconds() - processor:.0f}")
    if status != 0:
        sys.exit(f"flow: the flow exited with {status}, see {folder / 'flow.log'}")

    # Timing and layout
    try:
        with core():
            corners = {corner: time_corner(corner, results, folder) for corner in CORNERS}
        drc_report = reports / "5_route_drc.rpt"
        if not drc_report.exists():
            raise FigureError(f"{drc_report} is missing")
        layout = corners["slow"]
        counts = {"drc": drc_count(drc_report.read_text()),
                  "antenna": need(layout, "antenna"), "unrouted": need(layout, "unrouted")}
        for name in ELECTRICAL:
            counts[name] = max(need(corners[corner], name) for corner in CORNERS)
        cells, area = need(layout, "cells"), need(layout, "area_um2")
    except FigureError as error:
        sys.exit(f"flow: {error}")

    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.3f}")
    print(f"setup_slack_ns = {worst({c: f['setup'] for c, f in corners.items()})[1]:.3f}")
    print(f"hold_slack_ns = {worst({c: f['hold'] for c, f in corners.items()})[1]:.3f}")
    for name in ROUTING + ELECTRICAL:
        print(f"violations_{name} = {counts[name]:.0f}")
    print(f"violations = {sum(counts.values()):.0f}")
    print(f"area_um2 = {area:.0f}")
    print(f"cells = {cells:.0f}")

    # Power
    try:
        from flow_power import measure
        power = measure(netlist=results / "6_final.v", spef=results / "6_final.spef", sdc=SDC,
                        folder=folder / "power")
        print(f"power_mw = {float(power['power_mw']):.3f}")
    except Exception as error:
        print(f"cpu_s = {processor_seconds():.1f}")
        sys.exit(f"flow: power failed: {type(error).__name__}: {error}")

    print(f"cpu_s = {processor_seconds():.1f}")


if __name__ == "__main__":
    main()
