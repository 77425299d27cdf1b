# ============================================================================
# test_duty.py  duty cycle from threshold crossings
# ============================================================================
import numpy as np
import pytest

from nermash import duty

PERIOD = 1 / 3e9


def pulse_train(high, periods=60, rise=30e-12, fall=20e-12, delay=0.1, points=80, vdd=1.2):
    """Trapezoid clock whose 50 % crossings enclose exactly `high` of each period."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD - delay) % 1.0
    up, down = rise / PERIOD, fall / PERIOD
    value = np.where(phase < up / 2, 0.5 + phase / up,
             np.where(phase < high - down / 2, 1.0,
             np.where(phase < high + down / 2, 0.5 - (phase - high) / down,
             np.where(phase < 1 - up / 2, 0.0, 0.5 + (phase - 1) / up))))
    return time, vdd * np.clip(value, 0, 1)


@pytest.mark.parametrize("high", [0.3, 0.7])
def test_known_pulse_train(high):
    time, value = pulse_train(high)
    assert duty.duty_cycle(time, value, 0.6, periods=50) == pytest.approx(high, abs=1e-4)


def test_low_and_high_do_not_swap():
    low = duty.duty_cycle(*pulse_train(0.3), 0.6)
    high = duty.duty_cycle(*pulse_train(0.7), 0.6)
    assert low < 0.5 < high
    assert low + high == pytest.approx(1.0, abs=2e-4)


def test_sine_is_half():
    time = np.linspace(0, 40 * PERIOD, 40 * 37 + 1)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    assert duty.duty_cycle(time, value, 0.6, periods=30) == pytest.approx(0.5, abs=1e-4)


def test_threshold_moves_the_answer():
    time = np.linspace(0, 40 * PERIOD, 40 * 200 + 1)
    value = np.sin(2 * np.pi * time / PERIOD)
    above = duty.duty_cycle(time, value, 0.5)
    assert above == pytest.approx(1 / 3, abs=1e-3)


def test_window_counts_whole_periods_only():
    time, value = pulse_train(0.3, periods=60)
    start, stop = 10.37 * PERIOD, 40.81 * PERIOD
    assert duty.duty_cycle(time, value, 0.6, start, stop, periods=29) == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, value, 0.6, start, stop, periods=31)


def test_period():
    time, value = pulse_train(0.4)
    assert duty.period(time, value, 0.6) == pytest.approx(PERIOD, rel=1e-6)


def test_flat_waveform_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, np.full_like(time, 1.2), 0.6)


def test_missing_input_raises():
    with pytest.raises(ValueError):
        duty.duty_cycle([], [], 0.6)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_garbled_input_raises(garble):
    time, value = pulse_train(0.3)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "length":
        value = value[:-5]
    else:
        time = time[::-1].copy()
    with pytest.raises(ValueError):
        duty.duty_cycle(time, value, 0.6)


@pytest.mark.parametrize("level, expected", [(1.2, 1.0), (0.0, 0.0)])
def test_stuck_clock_reads_as_level(level, expected):
    time = np.linspace(0, 20e-9, 2001)
    value = np.full_like(time, level)
    assert duty.duty_or_level(time, value, 0.6, 5e-9, 15e-9) == expected


def test_stuck_reading_still_measures_a_clock():
    time, value = pulse_train(0.7)
    assert duty.duty_or_level(time, value, 0.6, 0, time[-1], 50) == pytest.approx(0.7, abs=1e-4)


def test_few_edges_are_not_a_stuck_clock():
    time, value = pulse_train(0.3, periods=60)
    with pytest.raises(ValueError):
        duty.duty_or_level(time, value, 0.6, 10 * PERIOD, 13 * PERIOD, 50)


def test_stuck_reading_needs_samples():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        duty.duty_or_level(time, np.zeros_like(time), 0.6, 30e-9, 40e-9)


# ---- settling of a corrected clock ----
def clock_from_duties(duties, edge=10e-12, points=40, vdd=1.2):
    """Clock whose period k has duty cycle duties[k] at half supply, first rising crossing at 0.2 of a period."""
    periods = len(duties)
    time = np.linspace(0, (periods + 1) * PERIOD, (periods + 1) * points + 1)
    rise = (np.arange(periods + 1) + 0.2) * PERIOD
    fall = rise[:-1] + np.asarray(duties) * PERIOD
    corners_t, corners_v = [0.0], [0.0]
    for up, down in zip(rise[:-1], fall):
        corners_t += [up - edge / 2, up + edge / 2, down - edge / 2, down + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    corners_t += [rise[-1] - edge / 2, rise[-1] + edge / 2, time[-1]]
    corners_v += [0.0, 1.0, 1.0]
    return time, vdd * np.interp(time, corners_t, corners_v)


def test_settling_of_a_step():
    time, value = clock_from_duties([0.6] * 30 + [0.5] * 60)
    settled = duty.settling_time(time, value, 0.6, 0.0, 0.5, 5, 0.005)
    assert settled == pytest.approx(30.2 * PERIOD, abs=0.01 * PERIOD)


def test_settling_of_an_exponential():
    duties = 0.5 + 0.1 * np.exp(-np.arange(120) / 20)
    time, value = clock_from_duties(duties, points=400)
    settled = duty.settling_time(time, value, 0.6, 0.0, 0.5, 1, 0.02)
    assert settled == pytest.approx(33.2 * PERIOD, abs=1.01 * PERIOD)


def test_settling_counts_from_the_last_return():
    time, value = clock_from_duties([0.6] * 10 + [0.5] * 10 + [0.4] * 10 + [0.5] * 30)
    settled = duty.settling_time(time, value, 0.6, 0.0, 0.5, 5, 0.005)
    assert settled == pytest.approx(30.2 * PERIOD, abs=0.01 * PERIOD)


@pytest.mark.parametrize("final", [0.4, 0.6])
def test_settling_to_the_wrong_value_raises(final):
    time, value = clock_from_duties([0.5] * 60)
    with pytest.raises(ValueError):
        duty.settling_time(time, value, 0.6, 0.0, final, 5, 0.005)


def test_settling_needs_periods_after_the_start():
    time, value = clock_from_duties([0.5] * 20)
    with pytest.raises(ValueError):
        duty.settling_time(time, value, 0.6, 30 * PERIOD, 0.5, 5, 0.005)


# ---- edge rates ----
@pytest.mark.parametrize("rise, fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_edge_rates_of_a_trapezoid(rise, fall):
    time, value = pulse_train(0.5, rise=rise, fall=fall, points=400)
    up, down = duty.edge_rates(time, value, 0.48, 0.72)
    assert up == pytest.approx(1.2 / rise, rel=1e-3)
    assert down == pytest.approx(1.2 / fall, rel=1e-3)


def test_edge_rates_in_a_window():
    time, value = pulse_train(0.4, rise=40e-12, fall=20e-12, points=400)
    up, down = duty.edge_rates(time, value, 0.48, 0.72, 10 * PERIOD, 20 * PERIOD)
    assert (up, down) == (pytest.approx(30e9, rel=1e-3), pytest.approx(60e9, rel=1e-3))


def test_edge_rates_refuse_swapped_levels():
    time, value = pulse_train(0.5)
    with pytest.raises(ValueError):
        duty.edge_rates(time, value, 0.72, 0.48)


def test_edge_rates_refuse_a_runt():
    time, value = pulse_train(0.5, points=400)
    runt = (time > 21.0 * PERIOD) & (time < 21.95 * PERIOD)
    value[runt] = np.minimum(value[runt], 0.6)
    with pytest.raises(ValueError):
        duty.edge_rates(time, value, 0.48, 0.72)


def test_edge_rates_need_edges():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        duty.edge_rates(time, np.full_like(time, 1.2), 0.48, 0.72)


# ---- duty cycle against a control voltage ----
def swept_clock(gain, periods=200):
    """Clock whose duty cycle follows 0.5 + gain * (control - 0.6), with control ramping from 0.58 to 0.62."""
    control_per_period = np.linspace(0.58, 0.62, periods)
    time, value = clock_from_duties(0.5 + gain * (control_per_period - 0.6), points=200)
    control = np.interp(time, (np.arange(periods) + 0.2) * PERIOD, control_per_period)
    return time, value, control


@pytest.mark.parametrize("gain", [2.0, -5.0])
def test_duty_slope_of_a_sweep(gain):
    time, value, control = swept_clock(gain)
    slope = duty.duty_slope(time, value, 0.6, control, 0.0, time[-1], 10, 0.01)
    assert slope == pytest.approx(gain, rel=0.02)


def test_duty_slope_needs_a_span():
    time, value, control = swept_clock(2.0)
    with pytest.raises(ValueError):
        duty.duty_slope(time, value, 0.6, control, 0.0, time[-1], 10, 0.1)


def test_duty_slope_needs_groups():
    time, value, control = swept_clock(2.0, periods=25)
    with pytest.raises(ValueError):
        duty.duty_slope(time, value, 0.6, control, 0.0, time[-1], 10, 0.001)


# ---- headroom of a current source ----
def rippled(mean, ripple, dip_at=None, dip=0.0):
    """Sine of the clock's period about mean, with one sample lowered by dip at time dip_at."""
    time = np.linspace(0, 20 * PERIOD, 2001)
    value = mean + ripple * np.sin(2 * np.pi * time / PERIOD)
    if dip_at is not None:
        value[np.argmin(abs(time - dip_at))] -= dip
    return time, value


def test_headroom_of_a_saturated_source():
    time, vds = rippled(0.30, 0.01)
    _, vdsat = rippled(0.12, 0.0)
    mean_vds, mean_vdsat, least = duty.saturation_headroom(time, vds, vdsat, 0, time[-1])
    assert mean_vds == pytest.approx(0.30, abs=1e-4)
    assert mean_vdsat == pytest.approx(0.12, abs=1e-6)
    assert least == pytest.approx(0.17, abs=1e-4)


def test_headroom_of_a_source_in_triode_is_negative():
    time, vds = rippled(0.12, 0.0)
    _, vdsat = rippled(0.30, 0.0)
    assert duty.saturation_headroom(time, vds, vdsat, 0, time[-1])[2] == pytest.approx(-0.18, abs=1e-6)


@pytest.mark.parametrize("dip_at", [3.2 * PERIOD, 15.7 * PERIOD])
def test_headroom_is_the_least_in_the_window(dip_at):
    time, vds = rippled(0.30, 0.0, dip_at, 0.1)
    _, vdsat = rippled(0.12, 0.0)
    assert duty.saturation_headroom(time, vds, vdsat, 0, time[-1])[2] == pytest.approx(0.08, abs=1e-6)
    before, after = (0, dip_at - PERIOD), (dip_at + PERIOD, time[-1])
    for start, stop in (before, after):
        assert duty.saturation_headroom(time, vds, vdsat, start, stop)[2] == pytest.approx(0.18, abs=1e-6)


def test_headroom_needs_samples_in_the_window():
    time, vds = rippled(0.30, 0.0)
    with pytest.raises(ValueError):
        duty.saturation_headroom(time, vds, vds / 2, time[-1] + 1e-9, time[-1] + 2e-9)


@pytest.mark.parametrize("garble", ["nan", "length", "sign"])
def test_headroom_refuses_garbled_input(garble):
    time, vds = rippled(0.30, 0.0)
    vdsat = np.full_like(vds, 0.12)
    if garble == "nan":
        vds[50] = np.nan
    elif garble == "length":
        vdsat = vdsat[:-3]
    else:
        vds, vdsat = -vds, -vdsat
    with pytest.raises(ValueError):
        duty.saturation_headroom(time, vds, vdsat, 0, time[-1])


@pytest.mark.parametrize("current, reference, expected", [(6e-6, 12e-6, 0.5), (12e-6, 6e-6, 2.0)])
def test_current_ratio(current, reference, expected):
    time, tail = rippled(current, 0.1 * current)
    _, mirror = rippled(reference, 0.0)
    assert duty.current_ratio(time, tail, mirror, 0, time[-1]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("reference", [0.0, -6e-6])
def test_current_ratio_refuses_zero_or_opposite_currents(reference):
    time, tail = rippled(6e-6, 0.0)
    with pytest.raises(ValueError):
        duty.current_ratio(time, tail, np.full_like(tail, reference), 0, time[-1])


def test_current_ratio_refuses_a_missing_current():
    with pytest.raises(ValueError):
        duty.current_ratio([], [], [], 0, 1e-9)
