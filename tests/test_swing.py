# ============================================================================
# test_swing.py  clock swing and start-up measurements
# ============================================================================

import numpy as np
import pytest

from nermash import swing


def clock(freq=3e9, amplitude=0.2, offset=1.0, stop=4e-9, points=60):
    time = np.arange(0.0, stop, 1.0 / (freq * points))
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + 0.4)


# ---- swing ----

def test_side_swing_known_answer():
    time, side = clock(amplitude=0.2)
    reference = side - 1.0
    assert swing.side_swing(time, side, reference, 0.5e-9, 3.5e-9) == pytest.approx(0.4, rel=2e-3)


def test_side_swing_is_peak_to_peak_not_amplitude():
    time, side = clock(amplitude=0.1)
    assert swing.side_swing(time, side, side - 1.0, 0.5e-9, 3.5e-9) == pytest.approx(0.2, rel=2e-3)


def test_least_side_swing_picks_the_smaller_side_either_way():
    time, wide = clock(amplitude=0.2)
    _, narrow = clock(amplitude=0.15)
    reference = wide - 1.0
    windows = [(0.2e-9, 1.8e-9), (2.0e-9, 3.8e-9)]
    value, side, _ = swing.least_side_swing(time, [wide, narrow], reference, windows)
    assert (value, side) == (pytest.approx(0.3, rel=2e-3), 1)
    value, side, _ = swing.least_side_swing(time, [narrow, wide], reference, windows)
    assert (value, side) == (pytest.approx(0.3, rel=2e-3), 0)


def test_least_side_swing_picks_the_weaker_window_either_way():
    time, side = clock(amplitude=0.2)
    side = np.where(time > 2e-9, 1.0 + 0.5 * (side - 1.0), side)
    windows = [(0.2e-9, 1.8e-9), (2.2e-9, 3.8e-9)]
    value, _, window = swing.least_side_swing(time, [side], side - 1.0, windows)
    assert (value, window) == (pytest.approx(0.2, rel=2e-3), 1)
    value, _, window = swing.least_side_swing(time, [side], side - 1.0, windows[::-1])
    assert (value, window) == (pytest.approx(0.2, rel=2e-3), 0)


def test_too_few_cycles_raise():
    time, side = clock()
    with pytest.raises(ValueError):
        swing.side_swing(time, side, side - 1.0, 1e-9, 1.5e-9)


def test_flat_side_has_no_cycles():
    time, _ = clock()
    flat = np.full_like(time, 1.0)
    with pytest.raises(ValueError):
        swing.side_swing(time, flat, flat - 1.0, 0.5e-9, 3.5e-9)


@pytest.mark.parametrize("sides, windows", [([], [(0.5e-9, 3.5e-9)]), (None, [])])
def test_nothing_to_compare_raises(sides, windows):
    time, side = clock()
    with pytest.raises(ValueError):
        swing.least_side_swing(time, [side] if sides is None else sides, side - 1.0, windows)


def test_garbled_side_raises():
    time, side = clock()
    side[100] = np.inf
    with pytest.raises(ValueError):
        swing.side_swing(time, side, clock()[1] - 1.0, 0.5e-9, 3.5e-9)


# ---- start-up ----

def growing(time_constant=5e-9, enable=2e-9, freq=3e9, final=0.6, stop=120e-9):
    time = np.arange(0.0, stop, 1.0 / (freq * 40))
    envelope = final / (1 + 1e3 * np.exp(-(time - enable) / time_constant))
    envelope[time < enable] = 0.0
    return time, envelope * np.sin(2 * np.pi * freq * time)


def test_start_time_known_answer():
    # the envelope reaches 90 % when exp(-t / tau) = 1 / 9000
    time, value = growing()
    expected = 5e-9 * np.log(9e3)
    assert swing.start_time(time, value, 2e-9, 90e-9) == pytest.approx(expected, abs=0.4e-9)


def test_start_time_follows_the_time_constant():
    time, value = growing(time_constant=2.5e-9)
    expected = 2.5e-9 * np.log(9e3)
    assert swing.start_time(time, value, 2e-9, 90e-9) == pytest.approx(expected, abs=0.4e-9)


def test_start_time_is_counted_from_enable():
    time, value = growing(enable=10e-9)
    assert swing.start_time(time, value, 10e-9, 90e-9) == pytest.approx(5e-9 * np.log(9e3), abs=0.4e-9)


def test_no_oscillation_raises():
    time = np.linspace(0, 120e-9, 12000)
    with pytest.raises(ValueError):
        swing.start_time(time, np.zeros_like(time), 2e-9, 40e-9)


@pytest.mark.parametrize("enable, settled", [(90e-9, 2e-9), (2e-9, 130e-9), (-1e-9, 90e-9)])
def test_start_times_out_of_order_raise(enable, settled):
    time, value = growing()
    with pytest.raises(ValueError):
        swing.start_time(time, value, enable, settled)
