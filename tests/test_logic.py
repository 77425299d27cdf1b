# ============================================================================
# test_logic.py  lock-time measurement and register words of the logic bench
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness  # noqa: E402

T_REF = 8e-9
TARGET = 3.0e9


def samples(frequency_of, count=400, start_cycles=0.0):
    """Reference-edge samples of an oscillator whose frequency follows frequency_of(time)."""
    rows, cycles = [], start_cycles
    for index in range(count):
        time = index * T_REF
        rows.append((time, cycles, 0.6, 7, False, False))
        cycles += frequency_of(time) * T_REF
    return rows


# ----------------------------------------------------------------------------
# Mean frequency
# ----------------------------------------------------------------------------

def test_constant_frequency_is_exact():
    times, frequency = harness.mean_frequencies(samples(lambda t: TARGET))
    assert len(times) == 400 - harness.AVERAGE_CYCLES
    assert all(abs(value / TARGET - 1) < 1e-12 for value in frequency)


def test_half_frequency_is_not_taken_for_the_target():
    _, frequency = harness.mean_frequencies(samples(lambda t: TARGET / 2))
    assert abs(frequency[-1] / (TARGET / 2) - 1) < 1e-12


def test_samples_before_the_oscillator_runs_are_left_out():
    rows = samples(lambda t: TARGET)
    rows[:10] = [(row[0], math.nan, *row[2:]) for row in rows[:10]]
    times, _ = harness.mean_frequencies(rows)
    assert times[0] == pytest.approx((10 + harness.AVERAGE_CYCLES) * T_REF)


def test_time_running_backwards_fails():
    rows = samples(lambda t: TARGET)
    rows[200] = (rows[100][0], *rows[200][1:])
    with pytest.raises(ValueError):
        harness.mean_frequencies(rows)


def test_average_of_no_cycles_fails():
    with pytest.raises(ValueError):
        harness.mean_frequencies(samples(lambda t: TARGET), average=0)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def step(offset_ppm, switch_s):
    return lambda t: TARGET * (1 + offset_ppm * 1e-6) if t < switch_s else TARGET


def test_settling_after_a_step_is_found():
    times, frequency = harness.mean_frequencies(samples(step(200, 1.0e-6)))
    settled = harness.settling_time(times, frequency, TARGET, 0.0)

    # the 64-cycle mean reaches 10 ppm once 95 % of its window lies after the step
    expected = 1.0e-6 + math.ceil(0.95 * harness.AVERAGE_CYCLES) * T_REF
    assert settled == pytest.approx(expected, abs=1.5 * T_REF)


def test_settling_counts_from_start():
    times, frequency = harness.mean_frequencies(samples(step(200, 1.0e-6)))
    early = harness.settling_time(times, frequency, TARGET, 0.0)
    late = harness.settling_time(times, frequency, TARGET, 0.5e-6)
    assert early - late == pytest.approx(0.5e-6)


def test_offset_in_either_direction_is_caught():
    for offset in (+12, -12):
        times, frequency = harness.mean_frequencies(samples(lambda t: TARGET * (1 + offset * 1e-6)))
        assert harness.settling_time(times, frequency, TARGET, 0.0) is None


def test_offset_inside_tolerance_settles_at_once():
    times, frequency = harness.mean_frequencies(samples(lambda t: TARGET * (1 + 8e-6)))
    assert harness.settling_time(times, frequency, TARGET, 0.0) == pytest.approx(times[0])


def test_too_few_samples_give_no_time():
    times, frequency = harness.mean_frequencies(samples(lambda t: TARGET, count=harness.AVERAGE_CYCLES + 1))
    assert harness.settling_time(times, frequency, TARGET, 0.0) is None


# ----------------------------------------------------------------------------
# NDIV words
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, word", [
    (24.0, 24 << 24),
    (23.5, (23 << 24) | (1 << 23)),
    (19.0 + 1 / (1 << 24), (19 << 24) | 1),
    (26.99999999, 27 << 24),
])
def test_ndiv_word(ratio, word):
    assert harness.ndiv_word(ratio) == word


def test_word_ratio_inverts_ndiv_word():
    for ratio in (23.4, 24.6, 24.123456):
        assert harness.word_ratio(harness.ndiv_word(ratio)) == pytest.approx(ratio, abs=2 ** -24)


# ----------------------------------------------------------------------------
# Lock cases for the model bench
# ----------------------------------------------------------------------------

def test_lock_cases_need_a_parameter_file(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import logic_lock
    with pytest.raises(FileNotFoundError):
        logic_lock.lock_cases(tmp_path / "nokit.json", [{"name": "a", "n_int": 24, "frac": 0}], tmp_path)


def test_lock_cases_need_name_and_ratio(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import logic_lock
    params = ROOT / "tests" / "cases" / "plant_design.json"
    with pytest.raises(ValueError):
        logic_lock.lock_cases(params, [{"name": "a", "n_int": 24}], tmp_path)
