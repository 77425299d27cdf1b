# ============================================================================
# test_loop_deck.py  solver ladder of the loop bench's decks
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402


def test_climbs_the_ladder_in_order_and_stops_after_the_last_rung():
    deck = f"* title\n{loop.SOLVERS[0]}\n.tran 1p 1n\n"
    seen = [deck]
    while (following := loop.next_solver(seen[-1])) is not None:
        seen.append(following)
    assert len(seen) == len(loop.SOLVERS) == 4
    assert [text.split("\n")[1] for text in seen] == list(loop.SOLVERS)
    assert "klu" in seen[0] and "klu" not in seen[1] and "rshunt" not in seen[1]
    assert "rshunt=1e12" in seen[2] and "klu" in seen[2]
    assert all(text.endswith(".tran 1p 1n\n") for text in seen)


def test_refuses_a_deck_without_one_solver_line():
    with pytest.raises(loop.LoopFailure):
        loop.next_solver("* title\n.tran 1p 1n\n")
    with pytest.raises(loop.LoopFailure):
        loop.next_solver(f"{loop.SOLVERS[0]}\n{loop.SOLVERS[1]}\n")


def test_start_failures_are_told_from_later_ones():
    assert loop.failed_at_start("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x")
    assert loop.failed_at_start("Error: The operating point could not be simulated successfully.")
    assert loop.failed_at_start("TRAN:  Timestep too small; time = 2e-14, timestep = 5e-24: trouble with x")
    # a failure after the kick is a failure of the run, not of its start
    assert not loop.failed_at_start("TRAN:  Timestep too small; time = 3.1e-09, timestep = 5e-24: trouble with x")
    assert not loop.failed_at_start("Error: time reversal (1e-9) in Icarus Shim VPI!")
    assert not loop.failed_at_start("")
