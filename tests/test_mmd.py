# ============================================================================
# test_mmd.py  merge of the mmd bench's ratio runs and its decks
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import div23_first  # noqa: E402
import mmd  # noqa: E402
import vco  # noqa: E402


def run(**changes):
    figures = {"count_errors": 0, "periods": 40, "ratio_min": 23, "ratio_max": 24, "p_to_read_ps": 5300.0,
               "p_setup_ps": 4900.0, "p_hold_ps": 700.0, "q_to_p_ps": 460.0, "clk_to_q_ps": 380.0,
               "cell1_mw": 5.9}
    figures.update(changes)
    return figures


# ---- merge, unequal values in both orders ----
def test_counts_add_up():
    merged = mmd.merge(run(count_errors=2, periods=40), run(count_errors=3, periods=20))
    assert (merged["count_errors"], merged["periods"]) == (5, 60)


@pytest.mark.parametrize("swap", [False, True])
def test_p_timing_takes_the_worse_run_in_either_order(swap):
    short = run(ratio_min=20, ratio_max=28, p_to_read_ps=3900.0, p_setup_ps=3700.0, p_hold_ps=450.0,
                q_to_p_ps=500.0, clk_to_q_ps=260.0)
    long = run(p_to_read_ps=5300.0, p_setup_ps=4900.0, p_hold_ps=800.0, q_to_p_ps=240.0, clk_to_q_ps=390.0)
    merged = mmd.merge(*((long, short) if swap else (short, long)))
    assert merged["p_to_read_ps"] == 3900.0
    assert merged["p_setup_ps"] == 3700.0
    assert merged["p_hold_ps"] == 450.0
    assert merged["q_to_p_ps"] == 500.0
    assert merged["clk_to_q_ps"] == 390.0
    assert (merged["ratio_min"], merged["ratio_max"]) == (20, 28)


def test_each_read_window_keeps_its_run():
    merged = mmd.merge(run(p_to_read_ps=5300.0, cell1_mw=5.9), run(p_to_read_ps=4200.0, cell1_mw=9.6))
    assert merged["p_to_read_23_24_ps"] == 5300.0
    assert merged["p_to_read_20_28_ps"] == 4200.0
    assert merged["cell1_mw"] == 5.9


def test_leaves_its_inputs_alone():
    middle, extremes = run(count_errors=1), run(count_errors=2)
    mmd.merge(middle, extremes)
    assert middle["count_errors"] == 1 and extremes["count_errors"] == 2


# ---- merge, missing or garbled figures ----
@pytest.mark.parametrize("name", mmd.SUMMED + mmd.LEAST + mmd.MOST)
@pytest.mark.parametrize("which", [0, 1])
def test_a_run_missing_a_figure_fails(name, which):
    runs = [run(), run()]
    del runs[which][name]
    with pytest.raises(ValueError, match=name):
        mmd.merge(*runs)


@pytest.mark.parametrize("value", [float("nan"), None, "5300", True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="p_setup_ps"):
        mmd.merge(run(), run(p_setup_ps=value))


# ---- wires between the blocks ----
def wires(text):
    """{net: capacitance in fF} of every cparasitic in a deck or subcircuit."""
    found = {}
    for net, value in re.findall(r"(?m)^x\w+ (\w+) (?:vss|0) cparasitic c=(\S+)$", text):
        found[net] = float(value[:-1]) if value.endswith("f") else float(value) * 1e15
    return found


def test_chain_carries_cell_one_wires():
    chain = wires((ROOT / "spice" / "mmd.sp").read_text())
    assert chain["o1_p"] == chain["o1_n"] == 20.0
    assert chain["mod_p"] == chain["mod_n"] == 15.0
    assert chain["clk_p"] == chain["clk_n"] == 5.7


def test_cell_bench_loads_its_cell_as_the_chain_does():
    chain = wires((ROOT / "spice" / "mmd.sp").read_text())
    text = div23_first.deck("h", "n", Path("/tmp"), 3.075e9, 0.41, 1e-9, [], "t")
    bench = wires(text)
    for net, chain_net in (("out_p", "o1_p"), ("out_n", "o1_n"), ("mod_p", "mod_p"), ("mod_n", "mod_n"),
                           ("clk_p", "clk_p"), ("clk_n", "clk_n"), ("mi_p", "m2_p"), ("mi_n", "m2_n"),
                           ("nx_p", "o2_p"), ("nx_n", "o2_n")):
        assert bench[net] == pytest.approx(chain[chain_net]), net


def test_oscillator_bench_loads_cell_one_as_the_chain_does():
    chain = wires((ROOT / "spice" / "mmd.sp").read_text())
    bits = [[(0.0, 0)] for _ in range(4)]
    text = vco.deck("h", "n", Path("/tmp"), bits, [(0.0, 0.6)], 1e-9, 1.2)
    bench = wires(text)
    for net, chain_net in (("dout_p", "o1_p"), ("dout_n", "o1_n"), ("dmod_p", "mod_p"), ("dmod_n", "mod_n"),
                           ("div_p", "clk_p"), ("div_n", "clk_n")):
        assert bench[net] == pytest.approx(chain[chain_net]), net


def test_oscillator_bench_without_the_cells_has_no_cell_wires():
    bits = [[(0.0, 0)] for _ in range(4)]
    text = vco.deck("h", "n", Path("/tmp"), bits, [(0.0, 0.6)], 1e-9, 1.2, next_stages=False)
    assert "div23_first" not in text and not wires(text)


# ---- start of the oscillator run ----
def test_oscillator_run_starts_on_the_nodeset_then_the_kit_guess():
    plateaus, bits, tune, stop = mmd.vco.schedule(mmd.vco.BENCH_SETTLE, bands=[mmd.TOP_BAND])
    text = mmd.vco.deck("h", "n", Path("/tmp"), bits, tune, stop, 1.2)
    ladders = mmd.bench.check_deck(text, mmd.bench.LADDERS)
    assert ladders == [mmd.bench.HBT, mmd.bench.TANK]
    assert mmd.bench.HBT.position(text) == 0 and mmd.bench.TANK.position(text) == 0
    following = mmd.bench.next_combination(text, ladders)
    assert mmd.bench.HBT.position(following) == 1 and mmd.bench.TANK.position(following) == 0
    assert ".nodeset" not in following

