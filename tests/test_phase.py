# ============================================================================
# test_phase.py  phase error, lock error and pump sign
# ============================================================================
import numpy as np
import pytest

from nermash import phase

PERIOD = 8e-9


def test_pair_gives_divider_minus_reference():
    reference = np.arange(10) * PERIOD
    divider = reference + 1e-9
    _, errors = phase.pair(reference, divider, PERIOD)
    assert np.allclose(errors, 1e-9)


def test_pair_sign_of_an_early_divider():
    reference = np.arange(10) * PERIOD + 5e-9
    divider = reference - 0.3e-9
    _, errors = phase.pair(reference, divider, PERIOD)
    assert np.allclose(errors, -0.3e-9)


def test_pair_keeps_a_cycle_slip_visible():
    reference = np.arange(12) * PERIOD
    divider = np.concatenate([reference[:6] + 1e-9, reference[7:] + 1e-9])
    _, errors = phase.pair(reference, divider, PERIOD)
    assert errors[5] == pytest.approx(1e-9)
    assert errors[6] == pytest.approx(1e-9 + PERIOD)


def test_pair_refuses_garbled_edges():
    with pytest.raises(phase.PhaseError):
        phase.pair([0.0], [1e-9, 2e-9], PERIOD)
    with pytest.raises(phase.PhaseError):
        phase.pair([0.0, 8e-9, 4e-9], [1e-9, 9e-9], PERIOD)
    with pytest.raises(phase.PhaseError):
        phase.pair([0.0, 8e-9], [float("nan"), 9e-9], PERIOD)


def test_quantization_follows_the_ratio_sequence():
    vco = PERIOD / 23.5
    steps = phase.quantization([23, 24, 24, 23], 23.5, vco)
    assert np.allclose(steps / vco, [0, -0.5, 0, 0.5, 0])


def test_quantization_removes_the_modulator_wander():
    vco = PERIOD / 23.5
    ratios = np.array([23, 24] * 20)
    reference = np.arange(41) * PERIOD
    divider = reference[0] + 1e-9 + np.concatenate([[0], np.cumsum(ratios)]) * vco
    _, errors = phase.pair(reference, divider, PERIOD)
    cleaned = errors - phase.quantization(ratios, 23.5, vco)
    assert np.allclose(cleaned, 1e-9)
    assert phase.lock_error(cleaned) < 1e-15
    assert phase.lock_error(errors) > 0.1 * vco


def test_lock_error_is_the_largest_deviation_either_way():
    tail = np.zeros(32)
    tail[3], tail[20] = 7e-12, -19e-12
    assert phase.lock_error(tail) == pytest.approx(19e-12 + tail.mean(), rel=1e-9)
    assert phase.lock_error(-tail) == pytest.approx(19e-12 + tail.mean(), rel=1e-9)


def test_lock_error_reads_only_the_window():
    errors = np.concatenate([np.full(10, 500e-12), np.full(32, 1e-9)])
    assert phase.lock_error(errors) == pytest.approx(0.0, abs=1e-18)
    assert phase.lock_error(errors, window=33) > 400e-12


def test_lock_error_refuses_a_short_run():
    with pytest.raises(phase.PhaseError):
        phase.lock_error(np.zeros(31))


def test_wrong_sign_counts_only_opposed_cycles():
    errors = np.array([1.2e-9, 0.8e-9, 1.02e-9, 1.3e-9])
    charges = np.array([+1e-13, -1e-13, -1e-13, -1e-13])
    wrong, judged = phase.wrong_sign(errors, charges, settled=1e-9)
    assert (wrong, judged) == (1, 3)


def test_wrong_sign_catches_a_swapped_pump():
    errors = np.array([1.5e-9, 0.5e-9, 1.4e-9])
    charges = np.array([+1e-13, -1e-13, +2e-13])
    assert phase.wrong_sign(errors, charges, 1e-9) == (0, 3)
    assert phase.wrong_sign(errors, -charges, 1e-9) == (3, 3)


def test_wrong_sign_refuses_unequal_lists():
    with pytest.raises(phase.PhaseError):
        phase.wrong_sign([1e-9, 2e-9], [1e-13], 0.0)


def test_zero_charge_of_a_known_line():
    errors = np.array([1.5e-9, 1.4e-9, 1.2e-9, 1.35e-9, 1.1e-9])
    charges = 200e-6 * (errors - 1.3e-9)
    assert phase.zero_charge_error(errors, charges) == pytest.approx(1.3e-9, rel=1e-9)
    assert phase.zero_charge_error(errors, -charges) == pytest.approx(1.3e-9, rel=1e-9)


def test_zero_charge_moves_with_the_offset_not_the_gain():
    errors = np.linspace(1.0e-9, 1.6e-9, 9)
    low = phase.zero_charge_error(errors, 150e-6 * (errors - 1.2e-9))
    high = phase.zero_charge_error(errors, 300e-6 * (errors - 1.4e-9))
    assert (low, high) == (pytest.approx(1.2e-9, rel=1e-9), pytest.approx(1.4e-9, rel=1e-9))


def test_zero_charge_refuses_garbled_input():
    with pytest.raises(phase.PhaseError):
        phase.zero_charge_error([1e-9, 2e-9], [1e-13, 2e-13])
    with pytest.raises(phase.PhaseError):
        phase.zero_charge_error([1e-9, 1e-9, 1e-9], [1e-13, 2e-13, 3e-13])
    with pytest.raises(phase.PhaseError):
        phase.zero_charge_error([1e-9, 2e-9, 3e-9], [0.0, 0.0, 0.0])
    with pytest.raises(phase.PhaseError):
        phase.zero_charge_error([1e-9, 2e-9, np.nan], [1e-13, 2e-13, 3e-13])


def test_net_charge_of_a_known_ramp():
    time = np.linspace(0, 100e-9, 1001)
    fast = 1e6 * time            # 1 mV/ns
    slow = -0.5e6 * time
    charges = phase.net_charge(time, [fast, slow], [10e-12, 2e-12], [20e-9, 50e-9], 8e-9)
    assert np.allclose(charges, 10e-12 * 8e-3 - 2e-12 * 4e-3)


def test_net_charge_sign_follows_the_voltage():
    time = np.linspace(0, 100e-9, 1001)
    step = np.where(time > 40e-9, 0.6, 0.5)
    charges = phase.net_charge(time, [step], [63e-12], [20e-9, 40e-9, 80e-9], 8e-9)
    assert charges[0] == 0
    assert charges[1] == pytest.approx(63e-12 * 0.1)
    assert phase.net_charge(time, [-step], [63e-12], [40e-9], 8e-9)[0] == pytest.approx(-63e-12 * 0.1)


def test_net_charge_marks_windows_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    assert np.isnan(phase.net_charge(time, [time], [1e-12], [98e-9], 8e-9)[0])


def test_net_charge_refuses_garbled_traces():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(phase.PhaseError):
        phase.net_charge(time, [time[:5]], [1e-12], [50e-9], 8e-9)
    with pytest.raises(phase.PhaseError):
        phase.net_charge(time, [time, time], [1e-12], [50e-9], 8e-9)


def test_net_charge_averages_out_a_fast_ripple():
    time = np.linspace(0, 100e-9, 200001)
    ramp = 1e6 * time
    ripple = ramp + 0.02 * np.sin(2 * np.pi * 6.075e9 * time + 0.3)
    exact = 10e-12 * 8e-3
    plain = phase.net_charge(time, [ripple], [10e-12], [30.1e-9, 50.07e-9], 8e-9)
    smooth = phase.net_charge(time, [ripple], [10e-12], [30.1e-9, 50.07e-9], 8e-9, smoothing=1e-9)
    assert np.max(np.abs(plain - exact)) > 0.2 * exact
    assert np.allclose(smooth, exact, rtol=0.01)


# ---- step response ----

def damped(cycles=400, decay=60.0, turns=80.0, step=400e-12):
    """A step response e0 exp(-k / decay) cos(2 pi k / turns), one sample a reference cycle."""
    k = np.arange(cycles)
    return k * PERIOD, step * np.exp(-k / decay) * np.cos(2 * np.pi * k / turns)


def test_overshoot_of_a_damped_sinusoid():
    _, errors = damped()
    # first trough of exp(-a t) cos(w t), where tan(w t) = -a / w
    a, w = 1 / 60, 2 * np.pi / 80
    trough = (np.pi - np.arctan(a / w)) / w
    expected = np.exp(-a * trough) * -np.cos(w * trough)
    assert phase.overshoot(errors) == pytest.approx(expected, rel=1e-3)
    assert phase.overshoot(-errors) == pytest.approx(expected, rel=1e-3)


def test_overshoot_picks_the_larger_excursion_in_either_order():
    errors = np.array([1.0, 0.2, -0.3, 0.0, -0.1, 0.0, 0.0])
    assert phase.overshoot(errors) == pytest.approx(0.3)
    errors = np.array([1.0, 0.2, -0.1, 0.0, -0.3, 0.0, 0.0])
    assert phase.overshoot(errors) == pytest.approx(0.3)


def test_overshoot_of_a_plain_decay_is_zero():
    assert phase.overshoot(400e-12 * np.exp(-np.arange(100) / 10)) == 0.0


def test_settling_time_of_a_damped_sinusoid():
    times, errors = damped()
    tolerance = 0.05 * 400e-12
    settle = phase.settling_time(times, errors, tolerance)
    # the last peak above 5 % of the step, within a sample
    k = np.arange(400)
    last = k[400e-12 * np.exp(-k / 60) * np.abs(np.cos(2 * np.pi * k / 80)) > tolerance][-1]
    assert last * PERIOD <= settle <= (last + 1) * PERIOD
    assert 140 * PERIOD < settle < 190 * PERIOD


def test_settling_time_scales_with_the_decay():
    times, slow = damped(decay=120.0)
    _, fast = damped(decay=60.0)
    ratio = phase.settling_time(times, slow, 20e-12) / phase.settling_time(times, fast, 20e-12)
    assert 1.7 < ratio < 2.3


def test_settling_time_takes_the_last_exit_in_either_order():
    times = np.arange(8) * PERIOD
    early = np.array([1.0, 0.5, 0.05, -0.3, 0.02, 0.0, 0.0, 0.0])
    late = np.array([1.0, 0.5, 0.05, 0.0, 0.0, -0.3, 0.02, 0.0])
    assert phase.settling_time(times, early, 0.1) > 3 * PERIOD
    assert phase.settling_time(times, early, 0.1) < 4 * PERIOD
    assert phase.settling_time(times, late, 0.1) > 5 * PERIOD
    assert phase.settling_time(times, late, 0.1) < 6 * PERIOD


def test_settling_time_interpolates_the_crossing():
    times = np.arange(4) * PERIOD
    assert phase.settling_time(times, [1.0, 0.3, 0.1, 0.0], 0.2) == pytest.approx(1.5 * PERIOD)


def test_settling_time_refuses_a_response_that_never_settles():
    times, errors = damped(cycles=100, decay=1e6)
    with pytest.raises(phase.PhaseError):
        phase.settling_time(times, errors, 20e-12)


def test_step_measurements_refuse_garbled_input():
    times, errors = damped()
    with pytest.raises(phase.PhaseError):
        phase.settling_time(times[:-1], errors, 20e-12)
    with pytest.raises(phase.PhaseError):
        phase.settling_time(times[::-1], errors, 20e-12)
    with pytest.raises(phase.PhaseError):
        phase.settling_time(times, np.where(times > 1e-7, np.nan, errors), 20e-12)
    with pytest.raises(phase.PhaseError):
        phase.settling_time(times, errors, 0.0)
    with pytest.raises(phase.PhaseError):
        phase.overshoot([0.0, 1.0, 0.0])
    with pytest.raises(phase.PhaseError):
        phase.overshoot([1.0])


def test_relative_error_is_against_the_transistors():
    assert phase.relative_error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert phase.relative_error_pct(1.0, 1.2) == pytest.approx(100 * 0.2 / 1.2)
    with pytest.raises(phase.PhaseError):
        phase.relative_error_pct(1.0, 0.0)
    with pytest.raises(phase.PhaseError):
        phase.relative_error_pct(float("nan"), 1.0)
