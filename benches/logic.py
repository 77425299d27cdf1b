#!/usr/bin/env python3
# ============================================================================
# logic.py  self-checking bench of the control logic
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nermash import mash  # noqa: E402
import logic_lock  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "plant_design.json"
MASH_BENCH = ROOT / "tests" / "cases" / "mash_tb.sv"
MASH_RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "divctl.sv", "mod_cosim.sv")]

# one million words each, dither on and off, across the integer range
MODULATOR_CYCLES = 1_000_000
MODULATOR_WORDS = [
    (1, False, 19),
    (1 << 23, False, 23),
    ((1 << 23) + 1, True, 23),
    (round(0.3 * mash.MODULUS), True, 24),
    (round(0.999 * mash.MODULUS), False, 27),
    (round(0.999 * mash.MODULUS), True, 27),
]


# ============================================================================
# Cases in cocotb
# ============================================================================

def run_module(folder, build, module, params):
    """Run one cocotb module; return {case: failed checks} and whether it ran."""
    results = folder / module
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    xml = logic_lock.run_cocotb(build, module, results, {"LOGIC_PARAMS": str(params)})
    tree = ElementTree.parse(xml)
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = [f"cocotb: {element.get('message', element.tag)}" for element in case
                  if element.tag in ("failure", "error")]
        record = results / f"{name}.json"
        if record.exists():
            failed = json.loads(record.read_text())["failed"] or failed
        elif not failed:
            failed = ["the case wrote no result"]
        outcome[name] = failed
    if not outcome:
        raise RuntimeError(f"{module} ran no case")
    return outcome


# ============================================================================
# Modulator against its Python copy
# ============================================================================

def modulator_run(image, frac, dither, n_int):
    result = subprocess.run(["vvp", "-n", str(image), f"+cycles={MODULATOR_CYCLES}", f"+frac={frac}",
                             f"+n_int={n_int}", f"+dither={int(dither)}"],
                            check=True, capture_output=True, text=True)
    u, p = mash.run(frac, MODULATOR_CYCLES, dither=dither, n_int=n_int)
    return len(mash.compare_trace(result.stdout, u, p))


def modulator(folder):
    image = folder / "mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "mash_tb", *map(str, MASH_RTL), str(MASH_BENCH)],
                   check=True)
    with ProcessPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(modulator_run, image, *word) for word in MODULATOR_WORDS]
        return [future.result() for future in futures]


# ============================================================================
# Main
# ============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMS.exists():
        sys.exit(f"logic: {PARAMS.relative_to(ROOT)} is missing")

    try:
        build = logic_lock.build(folder / "sim_build")
        cases = run_module(folder, build, "test_cases", PARAMS)
        run_module(folder, build, "test_reset", PARAMS)
        mismatches = modulator(folder)
    except (RuntimeError, OSError, subprocess.CalledProcessError, ElementTree.ParseError, ValueError) as error:
        sys.exit(f"logic: a simulation failed to run ({error})")

    for name, failed in cases.items():
        print(f"case {name}: {'pass' if not failed else 'fail'}")
        for text in failed:
            print(f"    {text}")
    for (frac, dither, n_int), count in zip(MODULATOR_WORDS, mismatches):
        print(f"modulator frac {frac} dither {int(dither)} n_int {n_int}: {count} mismatches in {MODULATOR_CYCLES} words")

    unknown = json.loads((folder / "test_reset" / "reset.json").read_text())["unknown_outputs"] \
        if (folder / "test_reset" / "reset.json").exists() else None
    if unknown is None:
        sys.exit("logic: the reset test wrote no result")

    print(f"cases = {len(cases)}")
    print(f"failures = {sum(1 for failed in cases.values() if failed)}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"modulator_mismatches = {sum(mismatches)}")


if __name__ == "__main__":
    main()
