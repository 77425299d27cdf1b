# ============================================================================
# test_pump.py  pump bench's decks and current bounds
# ============================================================================
import sys
from pathlib import Path

import pytest

from nermash import spur

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402

OFFSET      = {0.35: 0.94e-9, 0.6: 1.10e-9, 0.85: 1.34e-9}
CAPACITANCE = {0.35: 522e-15, 0.6: 388e-15, 0.85: 272e-15}


# ---- comparator in the lock run ----
def test_every_lock_copy_holds_the_comparator_on_its_own_vtune():
    lines = pump.lock_deck("header.spice", "cells.spice", OFFSET, CAPACITANCE, "wave.txt").split("\n")
    for point in pump.VTUNE:
        name = pump.tag(point)
        comparators = [line.split() for line in lines if line.startswith(f"xvcomp_{name} ")]
        assert len(comparators) == 1
        pins = comparators[0]
        assert pins[-1] == "vcomp" and pins[1:6] == ["vdd", "0", "en", f"ib_vcomp_{name}", f"vtune_{name}"]
        assert pins[6] == f"ref_{name}"

        biases = [line.split() for line in lines if line.startswith(f"xbias_{name} ")]
        assert len(biases) == 1 and biases[0][-1] == "bias"
        assert biases[0][-2] == f"ib_vcomp_{name}"
        assert len(biases[0]) == 3 + len(pump.BIAS_OUTPUTS) + 2
    assert sum(line.startswith("xvcomp_") for line in lines) == len(pump.VTUNE)


def test_the_comparator_current_is_not_loaded_and_the_others_are():
    lines = pump.comparator("v060")
    loads = [line.split()[1] for line in lines if line.startswith("r")]
    assert "ib_vcomp_v060" not in loads
    assert sorted(loads) == sorted(f"{output}_v060" for output in pump.BIAS_OUTPUTS if output != "ib_vcomp")


# ---- current bounds ----
def sweep_of(up, dn):
    return {point: {"up": up, "dn": dn, "offset": 1e-9} for point in pump.VTUNE}


def test_the_bounds_are_the_top_code_over_the_corners_spread_and_margin():
    assert pump.ICP_LOW == pytest.approx(111.79e-6, rel=1e-4) and pump.ICP_HIGH == pytest.approx(328.8e-6, rel=1e-4)


def test_the_ends_of_the_corners_spread_pass():
    low, high = pump.ICP_TOP * pump.SPREAD_LOW, pump.ICP_TOP * pump.SPREAD_HIGH
    pump.check_currents(sweep_of(low, high))
    pump.check_currents(sweep_of(high, low))


@pytest.mark.parametrize("scale, side", [(2.0, "up"), (0.5, "up"), (2.0, "dn"), (0.5, "dn")])
def test_twice_or_half_the_tt_current_stops_the_bench(scale, side):
    currents = {"up": pump.ICP_TOP, "dn": pump.ICP_TOP}
    currents[side] *= scale
    with pytest.raises(SystemExit, match=f"{side} current"):
        pump.check_currents(sweep_of(currents["up"], currents["dn"]))


def test_currents_just_inside_the_bounds_pass():
    pump.check_currents(sweep_of(pump.ICP_LOW * 1.001, pump.ICP_HIGH * 0.999))
    pump.check_currents(sweep_of(pump.ICP_HIGH * 0.999, pump.ICP_LOW * 1.001))


@pytest.mark.parametrize("up, dn, side", [
    (200e-6, pump.ICP_HIGH * 1.001, "dn"),
    (pump.ICP_HIGH * 1.001, 200e-6, "up"),
    (200e-6, pump.ICP_LOW * 0.999, "dn"),
    (pump.ICP_LOW * 0.999, 200e-6, "up"),
])
def test_a_current_just_outside_stops_the_bench(up, dn, side):
    with pytest.raises(SystemExit, match=f"{side} current"):
        pump.check_currents(sweep_of(up, dn))


def test_a_missing_current_stops_the_bench():
    for sweep in (sweep_of(200e-6, float("nan")), {0.35: {"up": 2e-4, "dn": 2e-4}}, {}):
        with pytest.raises(SystemExit, match="gives no"):
            pump.check_currents(sweep)
    partial = sweep_of(200e-6, 200e-6)
    del partial[0.6]["up"]
    with pytest.raises(SystemExit, match="no up current at 0.6 V"):
        pump.check_currents(partial)


def test_three_draws_at_one_point_give_no_pump_current_and_one_draw_does():
    # means of sample 1 at ff, 1.26 V, -40 C, 0.6 V, in uA: three copies of different draws, then one pump
    mixed = spur.pump_sweep(pump.DELAYS, [-56.77e-6, -10.21e-6, 13.61e-6], pump.PERIOD)
    assert mixed["dn"] == pytest.approx(430e-6, rel=0.01)
    with pytest.raises(SystemExit):
        pump.check_currents({point: mixed for point in pump.VTUNE})
    up, dn, offset = 242.8e-6, 257.6e-6, 1.0643e-9
    at_zero = -up * offset / pump.PERIOD
    one = [at_zero + (up if delay > 0 else dn) * delay / pump.PERIOD for delay in pump.DELAYS]
    single = spur.pump_sweep(pump.DELAYS, one, pump.PERIOD)
    assert single["dn"] == pytest.approx(dn) and single["up"] == pytest.approx(up)
    pump.check_currents({point: single for point in pump.VTUNE})


# ---- one pump at each point in every deck ----
IDLE = [[-32.121308e-6, -32.800682e-6, -34.699519e-6]] * 3


def test_decks_with_equal_idle_currents_hold_the_same_pumps():
    assert pump.same_pumps(IDLE)
    nudged = [row[:] for row in IDLE]
    nudged[2][1] *= 1 + 0.5 * pump.IDLE_TOLERANCE
    assert pump.same_pumps(nudged)


def test_decks_with_other_draws_are_told_apart_in_either_order():
    other = [row[:] for row in IDLE]
    other[1][2] = -33.418e-6
    assert not pump.same_pumps(other)
    assert not pump.same_pumps(other[::-1])
    assert not pump.same_pumps([IDLE[0], [value * (1 + 3 * pump.IDLE_TOLERANCE) for value in IDLE[0]]])


@pytest.mark.parametrize("idle", [[IDLE[0]], [[1e-6, float("nan")], [1e-6, 1e-6]], [[0.0, 1e-6], [0.0, 1e-6]],
                                  [1e-6, 1e-6], []])
def test_garbled_idle_currents_are_refused(idle):
    with pytest.raises(ValueError):
        pump.same_pumps(idle)


# ---- offset spread ----
def test_the_spread_is_largest_less_least_in_any_order():
    assert pump.spread({0.35: 1.00e-9, 0.6: 1.02e-9, 0.85: 1.09e-9}) == pytest.approx(90e-12)
    assert pump.spread({0.35: 1.09e-9, 0.6: 1.02e-9, 0.85: 1.00e-9}) == pytest.approx(90e-12)
    assert pump.spread({0.35: 0.94e-9, 0.6: 1.34e-9, 0.85: 1.10e-9}) == pytest.approx(400e-12)
    assert pump.spread({point: 1e-9 for point in pump.VTUNE}) == 0.0


@pytest.mark.parametrize("offset", [{0.35: 1e-9, 0.6: 1e-9}, {0.35: 1e-9, 0.6: float("nan"), 0.85: 1e-9}, {}])
def test_a_missing_offset_gives_no_spread(offset):
    with pytest.raises(ValueError):
        pump.spread(offset)


# ---- settling of the sweep's means ----
def test_the_scatter_of_a_settled_sweep_is_taken_as_settled():
    # per-period means in uA of a sweep at tt whose dummy node followed cp_out at once; the last differences are the
    # step control's alone, and their ratio is negative
    means = [[-43.4777, -43.4840, -43.4852], [-10.6638, -10.6466, -10.6469], [16.4281, 16.4262, 16.3945],
             [-44.2549, -44.2601, -44.2612], [-11.1204, -11.0896, -11.0899], [15.8779, 15.8860, 15.8673],
             [-44.5956, -44.5963, -44.5967], [-11.6768, -11.6390, -11.6391], [14.8637, 14.8665, 14.8677]]
    means = [[value * 1e-6 for value in row] for row in means]
    scatter = pump.SWEEP_SCATTER * pump.ICP_TOP / pump.PERIOD
    assert scatter == pytest.approx(0.0642e-6, rel=1e-3)
    with pytest.raises(ValueError, match="ratio -0.033"):
        spur.settled_means(means)
    settled, ratio = spur.settled_means(means, scatter=scatter)
    assert ratio == 0.0 and settled == pytest.approx([row[-1] for row in means], rel=1e-12)
    # the same record with one last difference twice the scatter is not settled
    means[7][2] = means[7][1] - 2 * scatter
    with pytest.raises(ValueError):
        spur.settled_means(means, scatter=scatter)
