# ============================================================================
# test_loop_deck.py  solver swap of the loop bench's decks
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402


def test_swaps_klu_for_sparse_and_back():
    deck = "* title\n.option method=trap klu\n.tran 1p 1n\n"
    sparse = loop.other_solver(deck)
    assert ".option method=trap\n" in sparse and "klu" not in sparse
    assert loop.other_solver(sparse) == deck


def test_refuses_a_deck_without_one_solver_line():
    with pytest.raises(loop.LoopFailure):
        loop.other_solver("* title\n.tran 1p 1n\n")
    with pytest.raises(loop.LoopFailure):
        loop.other_solver(".option method=trap klu\n.option method=trap\n")
