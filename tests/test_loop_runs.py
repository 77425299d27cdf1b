# ============================================================================
# test_loop_runs.py  concurrent runs of the loop bench
# ============================================================================
import os
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

# Stands in for ngspice. The deck's first line says what it does.
FAKE = """#!/bin/sh
case "$(head -n 1 "$1")" in
  *fail*)  n=0; while [ ! -s ../settling/pid ] && [ $n -lt 200 ]; do sleep 0.05; n=$((n + 1)); done
           echo "Error: no such model"; exit 1 ;;
  *start*) if grep -q klu "$1"; then echo "Timestep too small; initial timepoint: trouble with x"; exit 1; fi
           cp ../ok.raw loop.raw ;;
  *sleep*) echo $$ > pid; exec sleep 30 ;;
  *nap*)   sleep 1; cp ../ok.raw loop.raw ;;
  *burn*)  python3 -c "import time
while time.process_time() < 0.3: pass"; cp ../ok.raw loop.raw ;;
  *)       cp ../ok.raw loop.raw ;;
esac
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    script = tmp_path / "fake_ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    monkeypatch.setattr(loop, "NGSPICE", (str(script),))
    monkeypatch.setattr(loop, "LIVE", {"lock": threading.Lock(), "stop": threading.Event(), "processes": set(), "seconds": {}})
    monkeypatch.setitem(loop.bench.RETRIES, "count", 0)

    # a raw file that reaches the decks' end time
    lines = ["Title: fake", "Flags: real", "No. Variables: 1", "No. Points: 2", "Variables:", "\t0\ttime\ttime"]
    (tmp_path / "ok.raw").write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array([0.0, 1e-9]).tobytes())
    return tmp_path


def fake_deck(folder, name, kind):
    path = loop.run_folder(folder, name) / "loop.sp"
    path.write_text(f"* {kind}\n{loop.SOLVERS[0]}\n.tran 1e-12 1e-09\n.end\n")
    return path


def test_decks_of_two_runs_share_no_file(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "swap": ()}
    start = {"band": 5, "icp": 0}
    first = loop.deck(loop.run_folder(tmp_path, "settling"), env, start, 20e-9, 1e-9, 0.6, 1e-6, fit=None)
    second = loop.deck(loop.run_folder(tmp_path, "cycles"), env, start, 16e-9, 2e-9, 0.6, 96e-9, fit=None)
    assert first.parent != second.parent and first.parent.parent == second.parent.parent == tmp_path
    files = [{path.name for path in folder.iterdir()} for folder in (first.parent, second.parent)]
    assert files[0] == files[1] >= {"loop.sp", "analog.sp", "loop_cosim.vvp", "mod_cosim.vvp"}
    assert not {path.resolve() for path in first.parent.iterdir()} & {path.resolve() for path in second.parent.iterdir()
                                                                      if not path.is_symlink()}
    assert "vref ref_src 0 sin(" in first.read_text() and first.read_text() != second.read_text()


def test_runs_side_by_side_return_by_name(bench):
    paths = {name: fake_deck(bench, name, "plain") for name in ("start_low", "start_high", "fit")}
    results = loop.side_by_side({name: (lambda path=path: loop.simulate(path)) for name, path in paths.items()})
    assert sorted(results) == ["fit", "start_high", "start_low"]
    assert all(reversals == 0 for _, reversals in results.values())
    assert set(loop.run_seconds(bench)) == {"cpu_start_low_s", "cpu_start_high_s", "cpu_fit_s"}


def test_a_failed_run_fails_the_bench_and_ends_the_others(bench):
    sleeper = fake_deck(bench, "settling", "sleep")
    failing = fake_deck(bench, "cycles", "fail")
    with pytest.raises(loop.LoopFailure, match="cycles failed"):
        loop.side_by_side({"settling": lambda: loop.simulate(sleeper), "cycles": lambda: loop.simulate(failing)})
    pid = int((sleeper.parent / "pid").read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
    assert not loop.LIVE["processes"]
    with pytest.raises(loop.RunStopped):
        loop.simulate(fake_deck(bench, "after", "plain"))


def test_each_run_keeps_its_own_processor_time(bench):
    burner = fake_deck(bench, "burn", "burn")
    napper = fake_deck(bench, "nap", "nap")
    loop.side_by_side({"burn": lambda: loop.simulate(burner), "nap": lambda: loop.simulate(napper)})
    seconds = loop.run_seconds(bench)
    # the napper ends after the burner, so usage of all children around its call would hold the burner's time
    assert seconds["cpu_burn_s"] >= 0.3
    assert seconds["cpu_nap_s"] < 0.1


def test_every_retry_of_concurrent_runs_is_counted(bench):
    paths = [fake_deck(bench, f"run{k}", "start") for k in range(3)]
    loop.side_by_side({path.parent.name: (lambda path=path: loop.simulate(path)) for path in paths})
    assert loop.bench.retries() == 3
    assert all(path.read_text().split("\n")[1] == loop.SOLVERS[1] for path in paths)
    assert all((path.parent / "loop.start1.log").exists() for path in paths)


def test_start_figures_count_failures_and_the_worst_error():
    figures = loop.start_figures({"start_low": (9, 0.004), "start_high": (4, None)})
    assert figures == {"start_band_low": 9, "start_band_high": 4, "start_failures": 1, "start_error_pct": 0.4}
    figures = loop.start_figures({"start_low": (9, 0.002), "start_high": (4, 0.015)})
    assert figures["start_failures"] == 1 and figures["start_error_pct"] == pytest.approx(1.5)
    figures = loop.start_figures({"start_low": (9, 0.003), "start_high": (4, 0.001)})
    assert figures["start_failures"] == 0 and figures["start_error_pct"] == pytest.approx(0.3)
