# ============================================================================
# test_ladder.py  start ladders of the decks
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from nermash import bench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import noise_runs  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402

START_FAILED = "Error: The operating point could not be simulated successfully.\n"
FLOPS_DECK = f"* detector\n.options method=trap\n{bench.FLOPS.rungs[0]}\n.control\ntran 10p 1n\n.endc\n.end\n"
TANK_DECK = "* t\n.ic v(tank_p)=1.2040 v(tank_n)=1.1960\n.end\n"


class Failing:
    """Stands in for ngspice: its first runs fail at their start, and every deck it is given is kept."""

    def __init__(self, failures, message=START_FAILED):
        self.failures, self.message, self.decks = failures, message, []

    def __call__(self, arguments, cwd, stdout, stderr, env):
        self.decks.append((Path(cwd) / arguments[-1]).read_text())
        stdout.write(self.message if self.failures > 0 else "done\n")
        stdout.flush()
        self.failures -= 1
        return subprocess.Popen([sys.executable, "-c", "pass"])


@pytest.fixture
def counted(monkeypatch):
    monkeypatch.setitem(bench.RETRIES, "count", 0)


# ---- flops ladder ----
def test_a_flops_deck_that_fails_its_first_rung_starts_on_the_next(tmp_path, counted):
    (tmp_path / "detector.sp").write_text(FLOPS_DECK)
    launch = Failing(1)
    code, output, _ = bench.ngspice(tmp_path, "detector.sp", launch=launch)
    assert code == 0 and output == "done\n"
    assert [bench.FLOPS.position(deck) for deck in launch.decks] == [0, 1]
    assert ".options gminsteps=1" in launch.decks[1] and "gminsteps=0" not in launch.decks[1]
    assert launch.decks[1].replace(".options gminsteps=1", ".options gminsteps=0") == FLOPS_DECK
    assert (tmp_path / "detector.start1.log").read_text() == START_FAILED
    assert bench.retries() == 1


def test_a_flops_deck_that_fails_every_rung_fails_its_bench(tmp_path, counted, monkeypatch):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\necho '{START_FAILED.strip()}'\n")
    script.chmod(0o755)
    monkeypatch.setattr(bench, "NGSPICE", (str(script),))
    with pytest.raises(blocks.BlockError, match="detector"):
        blocks.simulate(tmp_path, "detector", FLOPS_DECK)
    assert bench.retries() == len(bench.FLOPS.rungs) - 1
    assert (tmp_path / "detector.start1.log").exists()
    with pytest.raises(SystemExit, match="pump_sweep"):
        pump.simulate(tmp_path, "pump_sweep", FLOPS_DECK)
    assert bench.retries() == 2 * (len(bench.FLOPS.rungs) - 1)


def test_a_failure_after_the_start_is_not_retried(tmp_path, counted):
    (tmp_path / "detector.sp").write_text(FLOPS_DECK)
    launch = Failing(1, "Error: no such model\n")
    code, output, _ = bench.ngspice(tmp_path, "detector.sp", launch=launch)
    assert output.startswith("Error: no such model") and len(launch.decks) == 1
    assert bench.retries() == 0


def test_the_pulsed_and_pump_decks_hold_the_flops_ladder():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    decks = [blocks.pulse_deck(env, code) for code in blocks.PULSE_CODES] + [blocks.detector_deck(env)]
    decks += [pump.sweep_deck("header.spice", "cells.spice", 1.2, "wave.txt", index)
              for index in range(len(pump.DELAYS))]
    for deck in decks:
        assert bench.FLOPS.position(deck) == 0
        assert "gminsteps" not in deck.replace(bench.FLOPS.rungs[0], "")


# ---- noise decks ----
NOISE_DECK = "* n\n.options sparse\n.control\nnoise v(sense) vinput dec 10 1e3 1e8 1\n.endc\n.end\n"


def test_no_noise_deck_runs_on_klu(tmp_path):
    assert not any("klu" in rung for rung in bench.NOISE.rungs)
    for deck in (NOISE_DECK.replace(".options sparse", ".options klu"),
                 NOISE_DECK.replace(".options sparse", ".options method=trap"),
                 NOISE_DECK.replace(".options sparse\n", ".options sparse\n.option klu\n")):
        (tmp_path / "n.sp").write_text(deck)
        launch = Failing(0)
        with pytest.raises(bench.DeckError):
            bench.ngspice(tmp_path, "n.sp", launch=launch)
        assert launch.decks == []


def test_a_noise_deck_fails_without_a_rung_to_climb(tmp_path, counted):
    (tmp_path / "n.sp").write_text(NOISE_DECK)
    launch = Failing(10)
    _, output, _ = bench.ngspice(tmp_path, "n.sp", launch=launch)
    assert output == START_FAILED and len(launch.decks) == 1 and bench.retries() == 0


def test_every_noise_deck_of_the_bench_holds_the_sparse_ladder():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    decks = {"pump": noise_runs.pump_deck(env, 3, 0.6), "edge": noise_runs.edge_deck(env, 0.9),
             "tank": noise_runs.held_tank_deck(env, 5, 0.6, [(0.0, 1.2, 1.2, 0.9, 0.9)])}
    for name, deck in decks.items():
        assert bench.NOISE_ANALYSIS.search(deck)
        expected = [bench.NOISE, bench.HBT] if name == "tank" else [bench.NOISE]
        assert bench.check_deck(deck, bench.LADDERS) == expected, name


# ---- tank offsets ----
def test_next_kick_moves_the_offset_about_the_same_middle():
    following = bench.next_kick(TANK_DECK)
    assert ".ic v(tank_p)=1.2050 v(tank_n)=1.1950" in following
    assert ".ic v(tank_p)=1.2030 v(tank_n)=1.1970" in bench.next_kick(following)


def test_next_kick_ends_after_the_last_and_without_an_offset():
    kick = bench.TANK_KICKS[-1]
    last = TANK_DECK.replace("1.2040", f"{1.2 + kick:.4f}").replace("1.1960", f"{1.2 - kick:.4f}")
    assert bench.next_kick(last) is None
    seen = [TANK_DECK]
    while (following := bench.next_kick(seen[-1])) is not None:
        seen.append(following)
    assert len(seen) == len(bench.TANK_KICKS) == len(set(bench.TANK_KICKS))
    assert bench.next_kick("* t\n.end\n") is None


def test_a_deck_that_fails_at_its_start_runs_on_the_next_offset(tmp_path, counted):
    (tmp_path / "d.sp").write_text(TANK_DECK)
    launch = Failing(1)
    code, output, _ = bench.ngspice(tmp_path, "d.sp", launch=launch)
    assert code == 0 and output.startswith("done")
    assert len(launch.decks) == 2 and "1.2050" in launch.decks[1]
    assert (tmp_path / "d.start1.log").exists() and bench.retries() == 1


def test_a_deck_that_fails_on_every_offset_returns_the_failure(tmp_path, counted):
    (tmp_path / "d.sp").write_text(TANK_DECK)
    launch = Failing(10)
    _, output, _ = bench.ngspice(tmp_path, "d.sp", launch=launch)
    assert "could not be simulated" in output
    assert len(launch.decks) == len(bench.TANK_KICKS) and bench.retries() == len(bench.TANK_KICKS) - 1


def test_a_tank_deck_that_stops_in_its_first_steps_runs_on_the_next_offset(tmp_path, counted):
    (tmp_path / "d.sp").write_text(TANK_DECK)
    early = "doAnalyses: TRAN:  Timestep too small; time = 6e-14, timestep = 7.5e-24: trouble with node x\n"
    launch = Failing(1, early)
    bench.ngspice(tmp_path, "d.sp", launch=launch)
    assert len(launch.decks) == 2 and bench.retries() == 1
    late = early.replace("6e-14", "3e-09")
    launch = Failing(1, late)
    _, output, _ = bench.ngspice(tmp_path, "d.sp", launch=launch)
    assert output == late and len(launch.decks) == 1 and bench.retries() == 1


# ---- HBT thermal nodeset ----
def test_the_hbt_nodeset_names_both_thermal_nodes_of_the_instance():
    assert bench.hbt_nodeset("xvco") == ".nodeset v(xvco.xq1.t)=0 v(xvco.xq2.t)=0"
    assert bench.hbt_nodeset("xip.x_vco") == loop.HBT_NODESET
    for path in ("", "xvco.", "x vco", "v(xvco)", "1xvco"):
        with pytest.raises(bench.DeckError):
            bench.hbt_nodeset(path)


def oscillator_decks(tmp_path):
    """Every deck of these benches that holds the oscillator, by name."""
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    plateaus, bits, tune, stop = vco.schedule()
    return {
        "vco tuning": vco.deck("header.spice", "cells.spice", tmp_path, bits, tune, stop, 1.2),
        "vco tuning, loads as capacitance": vco.deck("header.spice", "cells.spice", tmp_path, bits, tune, stop, 1.2,
                                                     next_stages=False),
        "vco start": vco.start_deck("header.spice", "cells.spice", tmp_path, 1.2, 27.0),
        "blocks tuning": blocks.tuning_deck(env, tmp_path)[2],
        "blocks start": blocks.start_deck(env, tmp_path),
        "isf": noise_runs.isf_deck(env, 5, 0.6, 1 / 3e9)[0],
        "held tank": noise_runs.held_tank_deck(env, 5, 0.6, [(1.2, 1.2, 0.9, 0.9)]),
    }


def test_every_oscillator_deck_holds_the_hbt_nodeset_once(tmp_path):
    for name, deck in oscillator_decks(tmp_path).items():
        assert "xvco " in deck, name
        assert deck.split("\n").count(bench.hbt_nodeset("xvco")) == 1, name
        assert deck.count(".nodeset") == 1, name


# ---- whole-loop decks ----
def test_the_loop_ladder_climbs_in_order_and_stops_after_the_last_rung():
    deck = f"* title\n{loop.SOLVERS[0]}\n.tran 1p 1n\n"
    seen = [deck]
    while (following := loop.LADDER.following(seen[-1])) is not None:
        seen.append(following)
    assert len(seen) == len(loop.SOLVERS) == 5
    assert [text.split("\n")[1] for text in seen] == list(loop.SOLVERS)
    assert "klu" in seen[0] and "klu" not in seen[1] and "rshunt" not in seen[1]
    assert "rshunt=1e12" in seen[2] and "klu" in seen[2]
    assert all(text.endswith(".tran 1p 1n\n") for text in seen)


def test_the_loop_tries_every_solver_with_and_without_the_hbt_nodeset(tmp_path, counted):
    (tmp_path / "loop.sp").write_text(f"* loop\n{loop.HBT_NODESET}\n{loop.SOLVERS[0]}\n.tran 1p 1n\n")
    launch = Failing(100)
    bench.ngspice(tmp_path, "loop.sp", launch=launch, ladders=(loop.LADDER, loop.HBT_GUESS))
    combinations = [(deck.split("\n")[1], deck.split("\n")[2]) for deck in launch.decks]
    assert combinations == [(guess, solver) for guess in loop.HBT_GUESS.rungs for solver in loop.SOLVERS]
    assert bench.retries() == len(combinations) - 1


def test_a_later_combination_that_starts_ends_the_climb(tmp_path, counted):
    (tmp_path / "loop.sp").write_text(f"* loop\n{loop.HBT_NODESET}\n{loop.SOLVERS[0]}\n.tran 1p 1n\n")
    launch = Failing(len(loop.SOLVERS) + 1)
    code, output, _ = bench.ngspice(tmp_path, "loop.sp", launch=launch, ladders=(loop.LADDER, loop.HBT_GUESS))
    assert output == "done\n" and len(launch.decks) == len(loop.SOLVERS) + 2
    assert (tmp_path / "loop.sp").read_text().split("\n")[1:3] == [loop.HBT_GUESS.rungs[1], loop.SOLVERS[1]]


def test_a_tank_ladder_goes_back_to_its_first_offset():
    last = bench.TANK_KICKS[-1]
    deck = TANK_DECK.replace("1.2040", f"{1.2 + last:.4f}").replace("1.1960", f"{1.2 - last:.4f}")
    assert bench.TANK.moved(deck, 0) == TANK_DECK


def test_a_deck_with_two_lines_of_one_ladder_is_refused(tmp_path):
    with pytest.raises(bench.DeckError):
        loop.LADDER.position(f"{loop.SOLVERS[0]}\n{loop.SOLVERS[1]}\n")
    (tmp_path / "d.sp").write_text(f"{bench.FLOPS.rungs[0]}\n{bench.FLOPS.rungs[1]}\n")
    with pytest.raises(bench.DeckError):
        bench.ngspice(tmp_path, "d.sp", launch=Failing(0))


def test_loop_start_failures_are_told_from_later_ones():
    failed = loop.LADDER.failed_at_start
    assert failed("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x")
    assert failed("Error: The operating point could not be simulated successfully.")
    assert failed("TRAN:  Timestep too small; time = 2e-14, timestep = 5e-24: trouble with x")
    # a failure after the kick is a failure of the run, not of its start
    assert not failed("TRAN:  Timestep too small; time = 3.1e-09, timestep = 5e-24: trouble with x")
    assert not failed("Error: time reversal (1e-9) in Icarus Shim VPI!")
    assert not failed("")
    # the flops' decks have no kick, so a later time step is never taken for their start
    assert not bench.FLOPS.failed_at_start("TRAN:  Timestep too small; time = 2e-14, timestep = 5e-24: trouble")
