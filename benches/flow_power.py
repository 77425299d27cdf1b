#!/usr/bin/env python3
# ============================================================================
# flow_power.py  power of the routed logic from its own activity
# ============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nermash.bench import core, processor_seconds  # noqa: E402
import logic_lock  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
PARAMS = ROOT / "tests" / "cases" / "plant_design.json"

CASE = {"name": "lock_24p0", "n_int": 24, "frac": 0}
DUMP_TOP = "nermash_power_dump"
DIV_CLOCK = "div_clk"
DIV_TIMED_HZ = 160e6

# share of the netlist's pins that the VCD must annotate
ANNOTATED_MIN = 0.95

# At ratio 24.0 the divider runs at the reference rate once locked, so the
# case's mean div_clk rate must come within this of it.
DIV_RATE_TOLERANCE = 0.25

# report_power units in mW
UNITS = {"Watts": 1e3, "W": 1e3, "mW": 1.0, "uW": 1e-3, "nW": 1e-6}


class PowerError(RuntimeError):
    pass


# ============================================================================
# Report parsing
# ============================================================================

def parse_power(text):
    """{group: (internal, switching, leakage, total)} in mW from report_power's text."""
    if not text or not text.strip():
        raise PowerError("the power report is empty")
    heading = re.search(r"Internal\s+Switching\s+Leakage\s+Total\s*\n\s*(?:Power\s+){4}\((\w+)\)", text)
    if not heading:
        raise PowerError("the power report has no heading with its unit")
    if heading.group(1) not in UNITS:
        raise PowerError(f"the power report is in {heading.group(1)}, an unknown unit")
    scale = UNITS[heading.group(1)]

    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    rows = {}
    for line in text[heading.end():].splitlines():
        group = re.match(r"\s*(Sequential|Combinational|Clock|Macro|Pad|Total)\b", line)
        if not group:
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*", line)
        if not match:
            raise PowerError(f"unreadable row in the power report: {line.strip()!r}")
        rows[match.group(1)] = tuple(float(match.group(index)) * scale for index in range(2, 6))
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        if group not in rows:
            raise PowerError(f"the power report has no {group} row")
    internal, switching, leakage, total = rows["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise PowerError(f"the Total row does not add up ({internal} + {switching} + {leakage} != {total})")
    return rows


def parse_annotation(text):
    """(annotated pins, unannotated pins) from report_activity_annotation."""
    counts = {}
    for name in ("vcd", "saif", "input", "unannotated"):
        match = re.search(rf"^\s*{name}\s+(\d+)\s*$", text, re.MULTILINE)
        if match:
            counts[name] = int(match.group(1))
    if "unannotated" not in counts:
        raise PowerError("the annotation report has no unannotated count")
    if "vcd" not in counts:
        raise PowerError("the VCD annotated no pin")
    return counts["vcd"], counts["unannotated"]


# ============================================================================
# Gate-level lock case
# ============================================================================

def dump_module(vcd):
    return (f"module {DUMP_TOP};\n"
            f"    initial begin\n"
            f"        $dumpfile(\"{vcd}\");\n"
            f"        $dumpvars(0, {logic_lock.TOP});\n"
            f"    end\n"
            f"endmodule\n")


def simulate(netlist, folder):
    """Run the lock case on the netlist with every net dumped; return (VCD path, case result)."""
    folder = Path(folder)
    vcd = folder / "lock.vcd"
    vcd.unlink(missing_ok=True)
    dump = folder / f"{DUMP_TOP}.v"
    dump.write_text(dump_module(vcd))

    # The cell models carry their own 1 ns timescale, so the netlist goes first and takes the bench's 1 ps.
    sources = [Path(netlist), *CELL_MODELS, dump]
    build = logic_lock.build_netlist(folder / "gate_build", sources, DUMP_TOP)
    outcome = logic_lock.lock_cases(PARAMS, [CASE], folder / "gate_case", sim_build=build,
                                     dumping=True)[CASE["name"]]
    if not outcome["locked"]:
        raise PowerError(f"the gate-level {CASE['name']} case did not lock")
    if not vcd.exists() or vcd.stat().st_size == 0:
        raise PowerError("the gate-level simulation wrote no VCD")
    return vcd, outcome


# ============================================================================
# VCD
# ============================================================================

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_clock(path, name, scope=logic_lock.TOP):
    """(rising edges, seconds from the first time stamp to the last) of the 1-bit signal name at the top of
    scope in a VCD."""
    code = None
    unit = None
    scopes = []
    edges = 0
    value = None
    first = last = None
    with open(path) as handle:
        header = ""
        for line in handle:
            header += line
            if "$enddefinitions" in line:
                break
        else:
            raise PowerError(f"{path} has no $enddefinitions")

        tokens = header.split()
        for index, token in enumerate(tokens):
            if token == "$timescale":
                text = "".join(tokens[index + 1:tokens.index("$end", index)])
                match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
                if not match:
                    raise PowerError(f"{path} has an unreadable timescale {text!r}")
                unit = int(match.group(1)) * TIME_UNITS[match.group(2)]
            elif token == "$scope":
                scopes.append(tokens[index + 2])
            elif token == "$upscope":
                scopes.pop()
            elif token == "$var" and scopes == [scope] and tokens[index + 4] == name:
                if tokens[index + 2] != "1":
                    raise PowerError(f"{name} in {path} is not one bit wide")
                code = tokens[index + 3]
        if unit is None:
            raise PowerError(f"{path} has no timescale")
        if code is None:
            raise PowerError(f"{path} holds no {scope}.{name}")

        for line in handle:
            if line.startswith("#"):
                last = int(line[1:])
                if first is None:
                    first = last
            elif line[1:].rstrip("\n") == code and line[0] in "01xXzZ":
                if line[0] == "1" and value == "0":
                    edges += 1
                value = line[0]
    if first is None or last <= first:
        raise PowerError(f"{path} spans no time")
    return edges, (last - first) * unit


# ============================================================================
# Power in OpenSTA
# ============================================================================

# The modulator is timed with div_clk at 160 MHz, while the lock case runs it
# near 125 MHz. OpenSTA already takes a clock network's activity from the
# SDC's period, so the clock pins run at 160 MHz; every data pin launched by
# div_clk alone has its recorded toggle rate scaled by 160 MHz over the
# recorded div_clk rate, which keeps its toggles per div_clk cycle.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
# The SDC takes div_clk's period and the built tree from these two variables.
set div_period {div_period}
set ::clock_tree_built 1
source {sdc}
{spef}
read_vcd -scope {scope} {vcd}

proc clock_names {{clocks}} {{
    set names {{}}
    foreach clock $clocks {{ lappend names [get_property $clock name] }}
    return $names
}}

puts "==== annotation"
report_activity_annotation
puts "==== recorded"
report_power -digits 6

# Every activity is read before any is set, because each set clears OpenSTA's
# propagated activities and the next read would propagate them again.
set div_pins {{}}
set clock_pins 0
foreach pin [get_pins -hierarchical *] {{
    if {{[get_property $pin direction] == "internal"}} {{ continue }}
    if {{[llength [get_property $pin clocks]] > 0}} {{
        incr clock_pins
        continue
    }}
    set activity [get_property $pin activity]
    if {{[lindex $activity 2] == "vcd"
         && [clock_names [get_property $pin clock_domains]] == "{div_clock}"}} {{
        lappend div_pins [list $pin [lindex $activity 0] [lindex $activity 1]]
    }}
}}
foreach item $div_pins {{
    lassign $item pin density duty
    set_power_activity -pins $pin -density [expr {{$density * {scale} * 1e-9}}] -duty $duty
}}
set scaled [llength $div_pins]
set check [get_property [get_ports {div_clock}] activity]
puts "div_clk_port_density [lindex $check 0] [lindex $check 2]"
puts "div_clk_scaled_pins $scaled"
puts "clock_network_pins $clock_pins"
puts "==== timed"
report_power -digits 6
exit
"""


def run_sta(netlist, spef, sdc, vcd, scale, folder):
    """OpenSTA's reports on the netlist with the VCD's activity; returns (text, processor seconds)."""
    script = folder / "power.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=LIBERTY, netlist=netlist, top=logic_lock.TOP, sdc=sdc, vcd=vcd, scope=logic_lock.TOP,
        spef=f"read_spef {spef}" if spef else "", div_clock=DIV_CLOCK, scale=repr(scale),
        div_period=f"{1e9 / DIV_TIMED_HZ:.4f}"))
    sta = shutil.which("sta")
    if not sta:
        raise PowerError("OpenSTA (sta) is not installed")
    with core():
        before = processor_seconds()
        result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
        seconds = processor_seconds() - before
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"OpenSTA failed (exit {result.returncode}), see {folder / 'sta.log'}")
    if re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise PowerError(f"OpenSTA reported an error, see {folder / 'sta.log'}")
    return result.stdout, seconds


def sections(text):
    """{section: text} of the STA log, split at its ==== lines."""
    parts = re.split(r"^==== (\w+)[ \t]*\n", text, flags=re.MULTILINE)
    return {parts[index]: parts[index + 1] for index in range(1, len(parts) - 1, 2)}


def measure(netlist, spef, sdc, folder):
    """Power of the netlist at the typical Liberty with div_clk at 160 MHz; a dict whose power_mw is in mW.
    Raises on any failure."""
    netlist, sdc, folder = Path(netlist).resolve(), Path(sdc).resolve(), Path(folder).resolve()
    spef = Path(spef).resolve() if spef else None
    for path in (netlist, sdc, LIBERTY, *CELL_MODELS, *([spef] if spef else [])):
        if not path.exists():
            raise PowerError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    started = processor_seconds()
    vcd, outcome = simulate(netlist, folder)
    simulation_s = processor_seconds() - started

    edges, seconds = vcd_clock(vcd, DIV_CLOCK)
    if edges == 0:
        raise PowerError("div_clk never rose in the gate-level simulation")
    recorded_hz = edges / seconds
    reference_hz = 1 / json.loads(PARAMS.read_text())["t_ref"]
    if abs(recorded_hz / reference_hz - 1) > DIV_RATE_TOLERANCE:
        raise PowerError(f"div_clk ran at {recorded_hz / 1e6:.1f} MHz on average, far from the reference's "
                         f"{reference_hz / 1e6:.1f} MHz")
    scale = DIV_TIMED_HZ / recorded_hz

    text, sta_s = run_sta(netlist, spef, sdc, vcd, scale, folder)
    parts = sections(text)
    for name in ("annotation", "recorded", "timed"):
        if name not in parts:
            raise PowerError(f"the STA log has no {name} section")
    annotated, unannotated = parse_annotation(parts["annotation"])
    share = annotated / (annotated + unannotated)
    if share < ANNOTATED_MIN:
        raise PowerError(f"the VCD annotated {share:.1%} of the pins, under {ANNOTATED_MIN:.0%}")
    recorded = parse_power(parts["recorded"])
    timed = parse_power(parts["timed"])
    scaled = re.search(r"div_clk_scaled_pins\s+(\d+)", text)
    port = re.search(r"div_clk_port_density\s+(\S+)\s+(\w+)", text)
    if not scaled or int(scaled.group(1)) == 0:
        raise PowerError("no data pin of div_clk was scaled to 160 MHz")
    if not port or port.group(2) != "clock" or abs(float(port.group(1)) - 2 * DIV_TIMED_HZ) > 1e-3 * DIV_TIMED_HZ:
        raise PowerError("OpenSTA does not clock div_clk at 160 MHz; check the SDC")

    internal, switching, leakage, total = timed["Total"]
    figures = {
        "power_mw": total,
        "internal_mw": internal,
        "switching_mw": switching,
        "leakage_mw": leakage,
        "clock_network_mw": timed["Clock"][3],
        "sequential_mw": timed["Sequential"][3],
        "combinational_mw": timed["Combinational"][3],
        "unscaled_power_mw": recorded["Total"][3],
        "div_clk_recorded_mhz": recorded_hz / 1e6,
        "div_clk_scaled_pins": int(scaled.group(1)),
        "annotated_share": share,
        "lock_time_us": outcome["lock_time_us"],
        "simulated_us": seconds * 1e6,
        "simulation_cpu_s": simulation_s,
        "sta_cpu_s": sta_s,
        "cpu_s": processor_seconds() - started,
    }
    (folder / "power.json").write_text(json.dumps(figures, indent=1))
    print(f"logic power {total:.3f} mW with div_clk at 160 MHz ({recorded['Total'][3]:.3f} mW with its data "
          f"at the simulated {recorded_hz / 1e6:.1f} MHz), clock network {figures['clock_network_mw']:.3f} mW, "
          f"{share:.1%} of pins annotated; processor time {simulation_s:.1f} s simulation, {sta_s:.1f} s STA")
    return figures


def main():
    parser = argparse.ArgumentParser(description="power of the logic's netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("sdc", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--spef", type=Path)
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.netlist, arguments.spef, arguments.sdc, arguments.folder)
    except (PowerError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"flow_power: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
