#!/usr/bin/env python3
# ============================================================================
# div23_first.py  first divider cell, count and highest clock
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import clock, count  # noqa: E402
from nermash.bench import env as bench_env  # noqa: E402
from nermash.bench import has_cell, processor_seconds, retries, transient  # noqa: E402


def env(name):
    return bench_env("div23_first", name)


# ---- divider clock at the design minimum, nermash/clock.py ----
F_ROW       = 3.075e9
FREQUENCIES = (3.075e9, 3.2e9, 3.3e9, 3.4e9, 3.5e9, 3.6e9, 3.8e9, 4.0e9)

# ---- next cell and its wires ----
C_WIRE      = 5e-15
C_Q_WIRE    = 20e-15

# ---- p in blocks of next-cell periods ----
BLOCK       = 6
BLOCKS      = 4
T_START     = 5e-9

# A short run sets the source so that the cell's inputs see the design minimum.
T_TRIM      = 3e-9
STEPS       = 20

NETLISTS    = ROOT / "build" / "netlist"
STDCELLS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WAVES       = ["v(clk_p)", "v(clk_n)", "v(out_p)", "v(out_n)", "v(nx_p)", "v(nx_n)", "v(p)", "i(vcell)"]


def subcircuit(path):
    """A cell's xschem netlist as a subcircuit (xschem comments out its .subckt and .ends)."""
    if not path.exists():
        sys.exit(f"div23_first: {path} is missing; run make netlists")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def schedule(frequency):
    """Times at which p changes, and the run's length, from the ideal periods of the next cell."""
    changes, time = [], T_START
    for block in range(BLOCKS):
        time += BLOCK * (4 + block % 2) / frequency
        changes.append(time)
    return changes[:-1], time + 2 * 5 / frequency


def deck(header, netlist, folder, frequency, source_pp, stop, changes, tag):
    step = 1 / frequency / STEPS
    level, pwl = 0, ["0 0"]
    for change in changes:
        pwl += [f"{change:.4e} {{{level}*vdd}}", f"{change + 50e-12:.4e} {{{1 - level}*vdd}}"]
        level = 1 - level
    lines = [
        "* div23_first count bench",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {folder / 'cells.sp'}",
        "",
        "* supplies, the cell on its own source",
        "vvdd vdd 0 {vdd}",
        "vcell vdd vdd_cell 0",
        "",
        "* bias",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "xbias vdd 0 en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias",
    ]
    lines += [f"r{name} {name} 0 10k" for name in ("ib_vco", "ib_vbuf", "ib_div3", "ib_div4", "ib_outbuf",
                                                   "ib_dcc", "ib_vcomp")]
    lines += [
        "",
        "* divider clock, a sine through the source impedance of vbuf",
    ]
    lines += clock.source_lines(frequency, source_pp, "clk_p", "clk_n")
    lines += [f"xw{net} {net} 0 cparasitic c={clock.CELL1_CLK_WIRE}" for net in ("clk_p", "clk_n")]
    lines += [
        "",
        "* p from a gate, in blocks of next-cell periods",
        f"vpsrc p_src 0 pwl({' '.join(pwl)})",
        "xpbuf p p_src vdd 0 sg13g2_buf_1",
        "",
        "* the cell and its next cell, which divides by 2 with modin held active",
        "xdut vdd_cell 0 ib_div1 clk_p clk_n p mi_p mi_n out_p out_n mod_p mod_n div23_first",
        "xnext vdd 0 ib_div2 out_p out_n 0 vdd 0 nx_p nx_n mi_p mi_n div23",
    ]
    lines += [f"xw{net} {net} 0 cparasitic c={clock.CELL1_OUT_WIRE}" for net in ("out_p", "out_n")]
    lines += [f"xw{net} {net} 0 cparasitic c={C_WIRE}" for net in ("mi_p", "mi_n", "nx_p", "nx_n")]
    lines += [
        "",
        "* modout into retime, as in the divider chain",
        "xret vdd 0 ib_retime mod_p mod_n clk_p clk_n q retime",
        f"xwmp mod_p 0 cparasitic c={clock.CELL1_MOD_WIRE}",
        f"xwmn mod_n 0 cparasitic c={clock.CELL1_MOD_WIRE}",
        f"xwq q 0 cparasitic c={C_Q_WIRE}",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(WAVES),
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {folder / (tag + '_wave.txt')} " + " ".join(WAVES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, tag, stop):
    return transient("div23_first", folder, tag, text, WAVES, stop)


def clock_swing(time, column, start):
    window = time >= start
    return min(np.ptp(column[f"v({node})"][window]) for node in ("clk_p", "clk_n"))


def measure(time, column, vdd, changes):
    """Figures of one counted run, or ValueError when an event is missing."""
    def edges(positive, negative):
        return count.crossings(time, column[f"v({positive})"] - column[f"v({negative})"], 0.0)

    clock = edges("clk_p", "clk_n")
    cell = edges("out_p", "out_n")
    cell = cell[(cell > T_START) & (cell < clock[-1])]
    if len(cell) < 2:
        raise ValueError("the cell's output does not toggle")
    following = edges("nx_p", "nx_n")
    following = following[(following > cell[0]) & (following < cell[-1])]
    if len(following) < BLOCK * BLOCKS - 4:
        raise ValueError(f"{len(following)} periods of the next cell, {BLOCK * BLOCKS} expected")

    # p over each next-cell period, skipping periods in which it changes
    guard = 2 * np.mean(np.diff(clock))
    starts, ends = following[:-1], following[1:]
    ask = np.interp(starts, time, column["v(p)"]) > vdd / 2
    settled = np.ones(len(starts), dtype=bool)
    for change in changes:
        settled &= ~((change > starts - guard) & (change < ends + guard))
    if min(np.count_nonzero(settled & ask), np.count_nonzero(settled & ~ask)) < BLOCK - 3:
        raise ValueError("too few settled periods of the next cell at p = 0 or 1")
    cell = cell[(cell >= starts[0]) & (cell <= ends[-1])]
    errors = count.pair_errors(clock, cell, following, ask.astype(int), settled)

    # clock to output, from the last rising clock before each rising output
    delay = cell - count.last_before(clock, cell)
    window = (time >= following[0]) & (time <= following[-1])
    return {
        "count_errors": errors,
        "periods": int(np.count_nonzero(settled)),
        "clk_to_out_ps": float(np.mean(delay)) * 1e12,
        "clock_pp_mv": clock_swing(time, column, following[0]) * 1e3,
        "cell_mw": vdd * float(np.mean(column["i(vcell)"][window])) * 1e3,
    }


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    if not has_cell(netlist, "div23_first"):
        sys.exit("div23_first: the cell is not in the netlist")
    cells = [subcircuit(NETLISTS / f"{name}.spice") for name in ("bias", "div23", "retime")]
    (folder / "cells.sp").write_text("".join(cells))
    if list(FREQUENCIES) != sorted(FREQUENCIES):
        sys.exit("div23_first: FREQUENCIES must rise, so that the scan can stop at the first miscount")
    results, seconds = {}, 0.0
    for frequency in FREQUENCIES:
        tag = f"f{frequency / 1e6:.0f}"

        # ---- source trimmed to the design minimum at the cell ----
        time, column, used = simulate(folder, deck(header, netlist, folder, frequency, clock.SOURCE_PP, T_TRIM, [],
                                                   tag + "_trim"), tag + "_trim", T_TRIM)
        seconds += used
        source_pp = clock.trimmed(clock.SOURCE_PP, clock_swing(time, column, T_TRIM / 2))

        # ---- counted run ----
        changes, stop = schedule(frequency)
        time, column, used = simulate(folder, deck(header, netlist, folder, frequency, source_pp, stop, changes, tag),
                                      tag, stop)
        seconds += used
        try:
            figures = measure(time, column, vdd, changes)
        except ValueError as error:
            if frequency == F_ROW:
                sys.exit(f"div23_first: {error} at {frequency / 1e9:.3f} GHz")
            print(f"div23_first: {error} at {frequency / 1e9:.3f} GHz, counted as failing", file=sys.stderr)
            figures = {"count_errors": -1}
        if figures["count_errors"] >= 0 and clock.off_target(figures["clock_pp_mv"] / 1e3):
            sys.exit(f"div23_first: the cell saw {figures['clock_pp_mv']:.0f} mV of clock at "
                     f"{frequency / 1e9:.3f} GHz, not {clock.DESIGN_MIN_PP * 1e3:.0f} mV")
        figures["source_pp_mv"] = source_pp * 1e3
        results[frequency] = figures
        print(f"div23_first: {frequency / 1e9:.3f} GHz, " +
              ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), file=sys.stderr)
        # fmax_ghz is the highest clock below which every listed clock counts, so no higher clock can change it
        if figures["count_errors"] != 0:
            higher = [f"{f / 1e9:.3f}" for f in FREQUENCIES if f > frequency]
            if higher:
                print(f"div23_first: {frequency / 1e9:.3f} GHz miscounts, so {', '.join(higher)} GHz are not run",
                      file=sys.stderr)
            break

    print(f"div23_first: {seconds:.1f} CPU s in ngspice", file=sys.stderr)

    # ---- figures ----
    row = results[F_ROW]
    print(f"count_errors = {row['count_errors']}")
    print(f"periods = {row['periods']}")
    print(f"clk_to_out_ps = {row['clk_to_out_ps']:.1f}")
    print(f"clock_pp_mv = {row['clock_pp_mv']:.1f}")
    print(f"source_pp_mv = {row['source_pp_mv']:.1f}")
    print(f"cell_mw = {row['cell_mw']:.2f}")
    highest = count.highest_passing(list(results), [results[f]["count_errors"] for f in results])
    if highest is None:
        print("div23_first: no listed clock counts without error, so fmax_ghz is not printed", file=sys.stderr)
    else:
        print(f"fmax_ghz = {highest / 1e9:.3f}")


if __name__ == "__main__":
    main()
    print(f"start_retries = {retries()}")
    print(f"cpu_s = {processor_seconds():.1f}")
