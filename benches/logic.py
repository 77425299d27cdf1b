#!/usr/bin/env python3
# ============================================================================
# logic.py  self-checking bench of the control logic
# ============================================================================

import ast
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
from nermash.bench import core, processor_seconds  # noqa: E402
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

def case_names(module):
    """Names of the cocotb tests in a module of benches/logic, in file order."""
    tree = ast.parse((ROOT / "benches" / "logic" / f"{module}.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(ast.unparse(decorator).startswith("cocotb.test") for decorator in node.decorator_list)]


def run_module(folder, build, module, params, workers=1):
    """Run one cocotb module in up to `workers` simulations; return {case: failed checks}."""
    results = folder / module
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    names = case_names(module)
    if not names:
        raise RuntimeError(f"{module} holds no case")
    groups = [names[index::workers] for index in range(min(workers, len(names)))]
    environment = {"LOGIC_PARAMS": str(params)}
    with ProcessPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(logic_lock.run_cocotb, build, module, results, environment, group, f"group{index}")
                   for index, group in enumerate(groups)]
        files = [future.result() for future in futures]

    outcome = {}
    cases = [case for path in files for case in ElementTree.parse(path).iter("testcase")]
    for case in cases:
        name = case.get("name")
        failed = [f"cocotb: {element.get('message', element.tag)}" for element in case
                  if element.tag in ("failure", "error")]
        record = results / f"{name}.json"
        if record.exists():
            failed = json.loads(record.read_text())["failed"] or failed
        elif not failed:
            failed = ["the case wrote no result"]
        outcome[name] = failed
    missing = sorted(set(names) - set(outcome))
    if missing:
        raise RuntimeError(f"{module}: {', '.join(missing)} did not run")
    return {name: outcome[name] for name in names}


# ============================================================================
# Modulator against its Python copy
# ============================================================================

def modulator_run(image, frac, dither, n_int):
    with core():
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
        cases = run_module(folder, build, "test_cases", PARAMS, workers=3)
        run_module(folder, build, "test_reset", PARAMS)
        mismatches = modulator(folder)
    except (RuntimeError, OSError, subprocess.CalledProcessError, ElementTree.ParseError, ValueError) as error:
        sys.exit(f"logic: a simulation failed to run ({error})")

    for name, failed in cases.items():
        print(f"case {name}: {'pass' if not failed else 'fail'}")
        for text in failed:
            print(f"    {text}")
    for (frac, dither, n_int), count in zip(MODULATOR_WORDS, mismatches):
        print(f"modulator frac {frac} dither {int(dither)} n_int {n_int}: "
              f"{count} mismatches in {MODULATOR_CYCLES} words")

    record = folder / "test_reset" / "reset.json"
    if not record.exists():
        sys.exit("logic: the reset test wrote no result")
    unknown = json.loads(record.read_text())["unknown_outputs"]

    lock_times = []
    for name in cases:
        record = folder / "test_cases" / f"{name}.json"
        if name.startswith("lock_") and record.exists():
            value = json.loads(record.read_text()).get("lock_time_us")
            if value is not None:
                lock_times.append(value)

    print(f"cases = {len(cases)}")
    print(f"failures = {sum(1 for failed in cases.values() if failed)}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"modulator_mismatches = {sum(mismatches)}")
    if lock_times:
        print(f"lock_time_max_us = {max(lock_times):.2f}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {processor_seconds():.1f}")
