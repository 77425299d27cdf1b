# ============================================================================
# test_tuning.py  frequency, overlap and gain measurements
# ============================================================================

import numpy as np
import pytest

from nermash import tuning


def sine(freq, stop=10e-9, points=50, phase=0.3, offset=0.0):
    time = np.arange(0.0, stop, 1.0 / (freq * points))
    return time, np.sin(2 * np.pi * freq * time + phase) + offset


def line(slope, intercept, vtune=(0.3, 0.45, 0.6, 0.75, 0.9)):
    vtune = np.array(vtune)
    return vtune, intercept + slope * vtune


# ---- crossings and frequency ----

def test_frequency_of_known_sine():
    time, value = sine(3.0e9)
    assert tuning.frequency(time, value, 1e-9, 9e-9) == pytest.approx(3.0e9, rel=1e-4)


def test_frequency_tracks_level_and_offset():
    time, value = sine(2.9e9, offset=1.2)
    assert tuning.frequency(time, value, 0.5e-9, 9e-9, level=1.2) == pytest.approx(2.9e9, rel=1e-4)


def test_rise_and_fall_are_half_a_period_apart():
    time, value = sine(1e9, stop=5e-9, phase=0.0)
    rise = tuning.crossings(time, value, edge="rise")
    fall = tuning.crossings(time, value, edge="fall")
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert rise[0] == pytest.approx(1.0e-9, abs=1e-13)


def test_whole_cycle_mean_removes_ripple():
    time, value = sine(3e9, offset=0.25)
    edges = tuning.crossings(time, value, level=0.25)
    assert tuning.whole_cycle_mean(time, value, edges[2:9]) == pytest.approx(0.25, abs=1e-4)


def test_too_few_cycles_raise():
    time, value = sine(3e9)
    with pytest.raises(ValueError):
        tuning.frequency(time, value, 1e-9, 1.5e-9)


def test_flat_trace_raises():
    time = np.linspace(0, 10e-9, 500)
    with pytest.raises(ValueError):
        tuning.frequency(time, np.full_like(time, 1.2), 0, 10e-9)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 1.0], [0.0, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_trace_raises(time, value):
    with pytest.raises(ValueError):
        tuning.crossings(time, value)


# ---- gain ----

def test_kvco_of_a_line():
    vtune, freq = line(64e6, 2.96e9)
    assert tuning.kvco(vtune, freq, 0.35, 0.85) == pytest.approx(64e6, rel=1e-9)


def test_kvco_keeps_its_sign():
    vtune, freq = line(-50e6, 3.1e9)
    assert tuning.kvco(vtune, freq, 0.35, 0.85) == pytest.approx(-50e6, rel=1e-9)


def test_spread_of_a_line_is_zero():
    assert tuning.kvco_spread(*line(64e6, 2.96e9), 0.35, 0.85) == pytest.approx(0.0, abs=1e-9)


def test_spread_of_a_bent_curve():
    # slopes of 40 and 80 MHz/V on either side of 0.6 V, each over 0.25 V of the window
    vtune = np.array([0.3, 0.35, 0.6, 0.85, 0.9])
    freq = 3e9 + np.array([-2e6, 0.0, 10e6, 30e6, 34e6])
    assert tuning.kvco_spread(vtune, freq, 0.35, 0.85) == pytest.approx(100 * 40 / (2 * 60), rel=1e-9)


def test_gain_window_outside_curve_raises():
    with pytest.raises(ValueError):
        tuning.kvco(*line(64e6, 2.96e9), 0.2, 0.85)


def test_unsorted_curve_raises():
    with pytest.raises(ValueError):
        tuning.kvco([0.3, 0.9, 0.6], [3.0e9, 3.1e9, 3.05e9], 0.35, 0.85)


# ---- overlap ----

def test_pair_overlap_known_answer():
    # bands 30 MHz apart at mid, each spanning 45 MHz, overlap 15 MHz = 50 %
    upper = line(75e6, 3.0e9 - 45e6)
    lower = line(75e6, 3.0e9 - 75e6)
    assert tuning.pair_overlap(upper, lower, 0.6) == pytest.approx(50.0, rel=1e-9)
    assert tuning.pair_overlap(lower, upper, 0.6) == pytest.approx(50.0, rel=1e-9)


def test_gap_gives_negative_overlap():
    upper = line(10e6, 3.1e9)
    lower = line(10e6, 3.0e9)
    assert tuning.pair_overlap(upper, lower, 0.6) < 0


def test_least_overlap_picks_the_worst_pair_either_way():
    wide = {0: line(75e6, 3.0e9), 1: line(75e6, 3.0e9 - 30e6), 2: line(75e6, 3.0e9 - 70e6)}
    share, band = tuning.least_overlap(wide, 0.6)
    assert band == 1
    assert share == pytest.approx(100 * 5e6 / 40e6, rel=1e-9)

    mirrored = {0: line(75e6, 3.0e9), 1: line(75e6, 3.0e9 - 40e6), 2: line(75e6, 3.0e9 - 70e6)}
    share, band = tuning.least_overlap(mirrored, 0.6)
    assert band == 0
    assert share == pytest.approx(100 * 5e6 / 40e6, rel=1e-9)


def test_missing_band_raises():
    with pytest.raises(ValueError):
        tuning.least_overlap({0: line(75e6, 3.0e9), 2: line(75e6, 2.9e9)}, 0.6)


def test_equal_bands_raise():
    with pytest.raises(ValueError):
        tuning.pair_overlap(line(75e6, 3.0e9), line(75e6, 3.0e9), 0.6)


# ---- overlap inside a window ----

def test_window_overlap_known_answer():
    # 75 MHz/V over 0.35 to 0.85 V spans 37.5 MHz, steps of 30 MHz leave 7.5 MHz = 25 %
    upper = line(75e6, 3.0e9 - 45e6)
    lower = line(75e6, 3.0e9 - 75e6)
    assert tuning.pair_overlap(upper, lower, 0.6, (0.35, 0.85)) == pytest.approx(25.0, rel=1e-9)
    assert tuning.pair_overlap(lower, upper, 0.6, (0.35, 0.85)) == pytest.approx(25.0, rel=1e-9)


def test_window_narrows_the_overlap_by_its_width():
    upper = line(75e6, 3.0e9 - 45e6)
    lower = line(75e6, 3.0e9 - 75e6)
    wide = tuning.pair_overlap(upper, lower, 0.6, (0.35, 0.85))
    narrow = tuning.pair_overlap(upper, lower, 0.6, (0.36, 0.84))
    assert wide - narrow == pytest.approx(100 * 75e6 * 0.02 / 30e6, rel=1e-9)


def test_window_reads_a_bent_curve_between_its_points():
    # the curve's ends at 0.4 and 0.8 V are interpolated, and its highest point lies inside
    vtune = np.array([0.3, 0.6, 0.9])
    upper = (vtune, 3.0e9 + np.array([0.0, 30e6, 20e6]))
    lower = (vtune, 3.0e9 + np.array([-30e6, 0.0, -10e6]))
    expected = 100 * (0.0 - 10e6) / 30e6
    assert tuning.pair_overlap(upper, lower, 0.6, (0.4, 0.8)) == pytest.approx(expected, rel=1e-9)


def test_least_window_overlap_picks_the_worst_pair_either_way():
    bands = {0: line(75e6, 3.0e9), 1: line(75e6, 3.0e9 - 30e6), 2: line(75e6, 3.0e9 - 70e6)}
    share, band = tuning.least_overlap(bands, 0.6, (0.35, 0.85))
    assert band == 1
    assert share == pytest.approx(100 * -2.5e6 / 40e6, rel=1e-9)

    bands = {0: line(75e6, 3.0e9), 1: line(75e6, 3.0e9 - 40e6), 2: line(75e6, 3.0e9 - 70e6)}
    share, band = tuning.least_overlap(bands, 0.6, (0.35, 0.85))
    assert band == 0


@pytest.mark.parametrize("window", [(0.2, 0.85), (0.35, 0.95), (0.85, 0.35)])
def test_window_outside_or_reversed_raises(window):
    with pytest.raises(ValueError):
        tuning.pair_overlap(line(75e6, 3.0e9), line(75e6, 2.97e9), 0.6, window)


# ---- comparator threshold ----

def ramp(threshold, delay=0.0, sense=1, rate=1e6, half=0.05):
    """vtune up and back down through threshold, and an output that follows it after delay."""
    time = np.linspace(0.0, 4 * half / rate, 4001)
    vin = threshold - half + rate * np.minimum(time, 4 * half / rate - time)
    late = threshold - half + rate * np.minimum(np.maximum(time - delay, 0.0), 4 * half / rate - time + delay)
    vout = np.where(late > threshold, 1.2, 0.0) if sense > 0 else np.where(late > threshold, 0.0, 1.2)
    return time, vin, vout


def test_threshold_known_answer():
    time, vin, vout = ramp(0.844)
    assert tuning.threshold(time, vin, vout, 0.6, time[0], time[-1]) == pytest.approx(0.844, abs=1e-4)


def test_threshold_removes_a_delay():
    time, vin, vout = ramp(0.353, delay=5e-9)
    assert tuning.threshold(time, vin, vout, 0.6, time[0], time[-1]) == pytest.approx(0.353, abs=1e-4)


def test_threshold_of_an_inverted_output_through_its_complement():
    time, vin, vout = ramp(0.334, sense=-1)
    assert tuning.threshold(time, vin, 1.2 - vout, 0.6, time[0], time[-1]) == pytest.approx(0.334, abs=1e-4)


def test_threshold_of_an_inverted_output_raises():
    time, vin, vout = ramp(0.334, sense=-1)
    with pytest.raises(ValueError):
        tuning.threshold(time, vin, vout, 0.6, time[0], time[-1])


def test_threshold_without_a_crossing_raises():
    time, vin, _ = ramp(0.844)
    with pytest.raises(ValueError):
        tuning.threshold(time, vin, np.zeros_like(time), 0.6, time[0], time[-1])


def test_threshold_of_a_garbled_trace_raises():
    time, vin, vout = ramp(0.844)
    vin[10] = np.nan
    with pytest.raises(ValueError):
        tuning.threshold(time, vin, vout, 0.6, time[0], time[-1])
