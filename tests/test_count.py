# ============================================================================
# test_count.py  edges, cycle counts and count errors
# ============================================================================

import numpy as np
import pytest

from nermash import count


def square(period, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


# ---- crossings ----
def test_crossings_interpolate_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert count.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert count.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_of_a_sine_give_its_period():
    time = np.linspace(0, 10e-9, 5001)
    edges = count.crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.1), 0.0)
    assert np.diff(edges) == pytest.approx(1e-9, rel=1e-4)
    assert edges[0] == pytest.approx(0.1 / (2 * np.pi) * 1e-9, rel=1e-3)


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        count.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        count.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        count.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        count.crossings([], [], 0.5)


# ---- cycles between output edges ----
def test_cycles_of_a_divide_by_23_and_24():
    clock = np.arange(100) * 1.0 + 0.5
    output = np.concatenate(([3.2], 3.2 + np.cumsum([23, 24, 23, 24])))
    assert list(count.cycles_between(clock, output)) == [23, 24, 23, 24]


def test_cycles_count_an_edge_at_the_period_end_once():
    clock = np.arange(10) * 1.0
    assert list(count.cycles_between(clock, [1.0, 3.0, 7.0])) == [2, 4]


def test_cycles_reject_short_or_disordered_edges():
    clock = np.arange(10) * 1.0
    with pytest.raises(ValueError):
        count.cycles_between(clock, [2.0])
    with pytest.raises(ValueError):
        count.cycles_between(clock, [5.0, 2.0])
    with pytest.raises(ValueError):
        count.cycles_between(clock, [2.0, 12.0])
    with pytest.raises(ValueError):
        count.cycles_between([], [2.0, 3.0])


def test_cycles_from_waveforms():
    period = 1 / 3.075e9
    time, osc = square(period, 0.5, 130 * period, step=period / 50)
    divided = ((time / period) // 20) % 2 == 0
    clock = count.crossings(time, osc, 0.5)
    output = count.crossings(time, np.where(divided, 1.0, 0.0), 0.5, rising=False)
    assert list(count.cycles_between(clock, output)) == [40, 40]


# ---- bit sampling ----
def test_code_at_reads_lsb_first():
    time = np.array([0.0, 1.0, 1.1, 3.0])
    bits = [np.array([1.2, 1.2, 0.0, 0.0]), np.array([0.0, 0.0, 0.0, 0.0]),
            np.array([0.0, 0.0, 1.2, 1.2]), np.array([1.2, 1.2, 1.2, 1.2])]
    assert list(count.code_at(time, bits, [0.5, 2.0], 0.6)) == [9, 12]


def test_code_at_refuses_a_switching_bit_and_bad_instants():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([0.0, 0.6, 1.2])]
    with pytest.raises(ValueError):
        count.code_at(time, bits, [1.0], 0.6, margin=0.1)
    with pytest.raises(ValueError):
        count.code_at(time, bits, [5.0], 0.6)
    with pytest.raises(ValueError):
        count.code_at(time, [], [1.0], 0.6)


# ---- count errors ----
def test_count_errors_finds_each_miss():
    assert count.count_errors([23, 24, 23, 24], [23, 24, 23, 24]) == 0
    assert count.count_errors([24, 23, 23, 24], [23, 24, 23, 24]) == 2
    assert count.count_errors([23, 24, 31, 16], [23, 24, 23, 24]) == 2


def test_count_errors_rejects_empty_or_unequal_input():
    with pytest.raises(ValueError):
        count.count_errors([], [])
    with pytest.raises(ValueError):
        count.count_errors([23, 24], [23])


# ---- reads of p and the read window ----
def test_last_before_finds_the_edge_that_ends_each_pulse():
    clock = np.arange(10) * 1.0
    assert list(count.last_before(clock, [2.3, 5.7])) == [2.0, 5.0]
    assert list(count.first_after(clock, [2.3, 5.7])) == [3.0, 6.0]


def test_an_edge_at_the_instant_is_not_before_or_after_it():
    clock = np.arange(10) * 1.0
    assert list(count.last_before(clock, [4.0])) == [3.0]
    assert list(count.first_after(clock, [4.0])) == [5.0]


def test_edges_search_refuses_instants_outside_the_edges():
    clock = np.arange(1, 10) * 1.0
    with pytest.raises(ValueError):
        count.last_before(clock, [0.5, 3.5])
    with pytest.raises(ValueError):
        count.first_after(clock, [3.5, 9.5])
    with pytest.raises(ValueError):
        count.last_before(clock, [])
    with pytest.raises(ValueError):
        count.first_after([3.0, 1.0], [2.0])


def test_read_window_takes_the_shortest_of_unequal_windows_in_either_order():
    divider = [0.0, 10.0]
    assert count.read_window(divider, [5.2, 13.0, 20.0]) == pytest.approx(3.0)
    assert count.read_window(divider, [3.0, 15.2, 20.0]) == pytest.approx(3.0)


def test_read_window_of_a_divider_at_3075_mhz():
    period = 1 / 3.075e9
    divider = np.array([0.0, 24 * period, 47 * period])
    reads = np.concatenate([edge + np.array([16, 20, 22, 23]) * period for edge in divider])
    assert count.read_window(divider, reads) == pytest.approx(16 * period, rel=1e-9)


def test_read_window_fails_without_a_read_after_the_last_edge():
    with pytest.raises(ValueError):
        count.read_window([0.0, 10.0], [5.0])
    with pytest.raises(ValueError):
        count.read_window([0.0, 10.0], [])


# ---- 2/3 cell with a divide-by-2 next cell ----
def pair_edges(periods, start=0.5):
    """Clock edges at 0, 1, 2 ... and the cell's and next cell's edges for the cell's periods given."""
    cell = start + np.concatenate(([0], np.cumsum(periods)))
    next_cell = cell[::2] + 0.1
    clock = np.arange(int(cell[-1]) + 3) * 1.0
    return clock, cell, next_cell


def test_pairs_of_a_correct_cell_count_no_error():
    clock, cell, next_cell = pair_edges([2, 2, 2, 2, 3, 2, 2, 3, 2, 2])
    asked = np.array([0, 0, 1, 1, 0])
    assert count.pair_errors(clock, cell, next_cell, asked, np.ones(5, bool)) == 0


def test_pairs_catch_a_missing_swallow_and_a_swapped_p():
    clock, cell, next_cell = pair_edges([2, 2, 2, 2, 3, 2, 2, 2])
    keep = np.ones(4, bool)
    assert count.pair_errors(clock, cell, next_cell, [0, 0, 1, 1], keep) == 1
    assert count.pair_errors(clock, cell, next_cell, [1, 1, 0, 0], keep) == 3


def test_pairs_catch_a_cell_period_of_four_and_skip_unkept_periods():
    clock, cell, next_cell = pair_edges([2, 2, 4, 1, 2, 2])
    keep = np.array([True, False, True])
    assert count.pair_errors(clock, cell, next_cell, [0, 0, 0], keep) == 2
    clock, cell, next_cell = pair_edges([2, 2, 3, 2, 2, 2])
    assert count.pair_errors(clock, cell, next_cell, [0, 0, 0], np.array([True, False, True])) == 0


def test_pairs_reject_garbled_input():
    clock, cell, next_cell = pair_edges([2, 2, 2, 2])
    with pytest.raises(ValueError):
        count.pair_errors(clock, cell, next_cell, [0], [True])
    with pytest.raises(ValueError):
        count.pair_errors(clock, cell, next_cell, [0, 2], [True, True])
    with pytest.raises(ValueError):
        count.pair_errors(clock, cell, next_cell, [0, 0], [False, False])
    with pytest.raises(ValueError):
        count.pair_errors(clock, cell, next_cell[:1], [], [])


# ---- highest clock with no count error ----
def test_highest_passing_stops_at_the_first_failure_in_either_order():
    assert count.highest_passing([3.0, 3.4, 3.8, 4.0], [0, 0, 1, 0]) == 3.4
    assert count.highest_passing([4.0, 3.8, 3.4, 3.0], [0, 1, 0, 0]) == 3.4
    assert count.highest_passing([3.0, 3.4], [0, 0]) == 3.4
    assert count.highest_passing([3.0, 3.4], [2, 0]) is None


def test_highest_passing_rejects_garbled_input():
    with pytest.raises(ValueError):
        count.highest_passing([3.0, 3.4], [0])
    with pytest.raises(ValueError):
        count.highest_passing([], [])
    with pytest.raises(ValueError):
        count.highest_passing([3.0, 3.0], [0, 0])
