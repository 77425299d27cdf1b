# ============================================================================
# logic_lock.py  lock-time cases of the logic around a corner's plant
# ============================================================================

import json
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import Icarus, get_runner

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash.bench import core  # noqa: E402
BENCH = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / name for name in (
    "nermash_pkg.sv", "reset_sync.sv", "ratio_sync.sv", "lock_detect.sv", "ctrl_regs.sv",
    "ctrl_sequencer.sv", "pll_ctrl.sv", "mash111.sv", "divctl.sv", "nermash_logic.sv")]
TOP = "nermash_logic"


class DumpingIcarus(Icarus):
    """Icarus runner that leaves $dumpvars in VCD; the stock one turns dumps off unless it writes FST."""

    def _test_command(self):
        return [["-vcd" if part == "-none" else part for part in command] for command in super()._test_command()]


def build(folder):
    """Compile nermash_logic for Icarus into folder and return it."""
    folder = Path(folder)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, always=True,
                 timescale=("1ps", "1ps"), log_file=folder / "build.log")
    return folder


def build_netlist(folder, sources, extra_top):
    """Compile a gate-level nermash_logic from sources (netlist and cell models), with a second top-level
    module extra_top beside it, into folder and return it."""
    folder = Path(folder)
    missing = [str(path) for path in sources if not Path(path).exists()]
    if missing:
        raise FileNotFoundError(f"gate-level sources missing: {', '.join(missing)}")
    runner = get_runner("icarus")
    runner.build(sources=[Path(path) for path in sources], hdl_toplevel=TOP, build_dir=folder, always=True,
                 build_args=["-s", extra_top], timescale=("1ps", "1ps"), log_file=folder / "build.log")
    return folder


def run_cocotb(build_folder, module, results, environment, cases=None, label="all", dumping=False):
    """Run a test module of benches/logic, or some of its cases, on one of the machine's cores; return the
    path of its results file. dumping keeps a VCD that a module of the build asks for."""
    runner = DumpingIcarus() if dumping else get_runner("icarus")
    results = Path(results)
    extra = {"LOGIC_RESULTS": str(results), **environment}
    with core():
        path = runner.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module=module, test_dir=BENCH,
                           build_dir=build_folder, testcase=cases, extra_env=extra,
                           results_xml=str(results / f"results_{label}.xml"), log_file=results / f"sim_{label}.log")
    if not Path(path).exists():
        raise RuntimeError(f"{module} left no results file")
    return Path(path)


def microseconds(value):
    return "never" if value is None else f"{value:.2f} us"


def lock_cases(params_path, cases, folder, sim_build=None, dumping=False):
    """Run each case (name, n_int, frac) from cold start with the plant's parameters, on the RTL or on a
    build that is given.

    Returns {name: {locked, lock_time_us, band, icp_code, cal_fail, lock_pin_us}}. The
    lock time runs from enable to the loop staying within 10 ppm of the target,
    and locked needs both that and the lock pin. A case that can't run raises.
    """
    folder = Path(folder).resolve()
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise FileNotFoundError(f"plant parameters {params_path} are missing")
    for case in cases:
        if not {"name", "n_int", "frac"} <= set(case):
            raise ValueError(f"lock case {case!r} needs name, n_int and frac")

    results = folder / "logic_lock"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    if sim_build is None:
        sim_build = build(folder / "logic_build")
    run_cocotb(sim_build, "test_lock", results,
               {"LOGIC_PARAMS": str(params_path), "LOGIC_CASES": json.dumps(list(cases))}, dumping=dumping)

    outcome = {}
    for case in cases:
        record = results / f"{case['name']}.json"
        if not record.exists():
            raise RuntimeError(f"lock case {case['name']} wrote no result")
        result = json.loads(record.read_text())
        outcome[case["name"]] = {key: result[key] for key in
                                 ("locked", "lock_time_us", "band", "icp_code", "cal_fail", "lock_pin_us")}
        print(f"logic lock case {case['name']}: 10 ppm at {microseconds(result['lock_time_us'])}, "
              f"lock pin at {microseconds(result['lock_pin_us'])}, band {result['band']}, "
              f"pump code {result['icp_code']}, cal_fail {int(result['cal_fail'])}")
    return outcome
