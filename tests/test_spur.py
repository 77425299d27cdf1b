# ============================================================================
# test_spur.py  ripple amplitude, spur and zero crossing
# ============================================================================
import numpy as np
import pytest

from nermash import spur

F_REF = 125e6


def ripple(amplitude, periods=12, points=400, phase=0.3, drift=0.0, offset=0.6):
    time = np.linspace(0, periods / F_REF, periods * points + 1)
    value = offset + drift * time + amplitude * np.sin(2 * np.pi * F_REF * time + phase)
    value += 0.4 * amplitude * np.sin(2 * np.pi * 2 * F_REF * time)
    return time, value


def test_known_sine():
    time, value = ripple(1e-3)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(1e-3, rel=1e-3)


def test_harmonic_is_not_the_fundamental():
    time, value = ripple(1e-3)
    assert spur.fourier_amplitude(time, value, 2 * F_REF, detrend=False) == pytest.approx(0.4e-3, rel=1e-3)


def test_drift_is_removed():
    time, value = ripple(1e-4, drift=1e3)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(1e-4, rel=1e-2)


def test_nonuniform_samples():
    time, value = ripple(2e-3)
    keep = np.sort(np.random.default_rng(7).choice(len(time) - 2, len(time) // 2, replace=False) + 1)
    keep = np.concatenate(([0], keep, [len(time) - 1]))
    assert spur.fourier_amplitude(time[keep], value[keep], F_REF) == pytest.approx(2e-3, rel=1e-2)


def test_spur_known_answer():
    # 64 MHz/V and 1 mV give a deviation of 64 kHz, a sideband of 2.56e-4
    assert spur.spur_dbc(1e-3, 64e6, F_REF) == pytest.approx(20 * np.log10(2.56e-4), abs=1e-6)
    assert spur.spur_dbc(2e-3, 64e6, F_REF) - spur.spur_dbc(1e-3, 64e6, F_REF) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("bad", [
    dict(time=[0.0], value=[1.0]),
    dict(time=[0.0, 1e-9, 1e-9], value=[0.0, 1.0, 2.0]),
    dict(time=[0.0, 1e-9, 2e-9], value=[0.0, np.nan, 2.0]),
    dict(time=[0.0, 1e-9], value=[0.0, 1.0, 2.0]),
])
def test_garbled_waveform_raises(bad):
    with pytest.raises(ValueError):
        spur.fourier_amplitude(bad["time"], bad["value"], F_REF)


def test_short_record_raises():
    time, value = ripple(1e-3, periods=1)
    with pytest.raises(ValueError):
        spur.fourier_amplitude(time[: len(time) // 2], value[: len(time) // 2], F_REF)
    with pytest.raises(ValueError):
        spur.fourier_amplitude(time, value, F_REF, periods=3)


@pytest.mark.parametrize("args", [(0.0, 64e6, F_REF), (1e-3, -64e6, F_REF), (1e-3, 64e6, float("nan"))])
def test_spur_bad_numbers_raise(args):
    with pytest.raises(ValueError):
        spur.spur_dbc(*args)


def test_zero_crossing_both_orders():
    assert spur.zero_crossing([0.5, 1.0, 1.5], [-2.0, 1.0, 4.0]) == pytest.approx(5 / 6)
    assert spur.zero_crossing([1.5, 1.0, 0.5], [4.0, 1.0, -2.0]) == pytest.approx(5 / 6)
    assert spur.zero_crossing([0.5, 1.0, 1.5], [2.0, -1.0, -4.0]) == pytest.approx(5 / 6)


def test_zero_crossing_without_sign_change_raises():
    with pytest.raises(ValueError):
        spur.zero_crossing([0.5, 1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        spur.zero_crossing([0.5], [1.0])


def test_slope_known_and_bad():
    assert spur.slope([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx(2.0)
    assert spur.slope([0.0, 1.0, 2.0], [5.0, 3.0, 1.0]) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        spur.slope([1.0, 1.0], [0.0, 1.0])


def sweep_currents(delays, up=200e-6, dn=180e-6, reset=0.2e-9, bleed=25e-6, period=8e-9):
    """Mean output current of an ideal tristate pump with its bleed, div behind ref by each delay."""
    out = []
    for delay in delays:
        up_width = reset + max(delay, 0.0)
        dn_width = reset + max(-delay, 0.0)
        out.append((up * up_width - dn * dn_width) / period - bleed)
    return out


def test_pump_sweep_known_answer():
    delays = [-0.6e-9, 0.6e-9, 1.6e-9]
    result = spur.pump_sweep(delays, sweep_currents(delays), 8e-9)
    assert result["up"] == pytest.approx(200e-6, rel=1e-9)
    assert result["dn"] == pytest.approx(180e-6, rel=1e-9)
    # 25 uA over 8 ns is 200 fC, less the 4 fC that UP gains over DN in the reset pulse, over 200 uA
    assert result["offset"] == pytest.approx(0.98e-9, rel=1e-9)


def test_pump_sweep_order_and_sides():
    delays = [1.6e-9, -0.6e-9, 0.6e-9]
    result = spur.pump_sweep(delays, sweep_currents(delays, up=150e-6, dn=210e-6), 8e-9)
    assert result["up"] == pytest.approx(150e-6, rel=1e-9)
    assert result["dn"] == pytest.approx(210e-6, rel=1e-9)
    # without the bleed the DN excess at zero delay is negative charge, so UP must lead
    result = spur.pump_sweep(delays, sweep_currents(delays, up=210e-6, dn=150e-6, bleed=0.0), 8e-9)
    assert result["offset"] == pytest.approx(-60e-6 * 0.2e-9 / 150e-6, rel=1e-9)
    assert result["offset"] < 0


@pytest.mark.parametrize("delays,currents", [
    ([0.6e-9, 1.6e-9], [-1e-6, 2e-6]),
    ([-0.6e-9, -0.2e-9, 1.6e-9], [-5e-6, -3e-6, 2e-6]),
    ([-0.6e-9, 0.6e-9, 1.6e-9], [-5e-6, float("nan"), 2e-6]),
    ([-0.6e-9, 0.6e-9, 1.6e-9], [-5e-6, 2e-6]),
    ([-0.6e-9, 0.6e-9, 1.6e-9], [-5e-6, 2e-6, -9e-6]),
])
def test_pump_sweep_bad_input_raises(delays, currents):
    with pytest.raises(ValueError):
        spur.pump_sweep(delays, currents, 8e-9)


def settling(final, step, ratio, periods):
    return np.array([[m + a * ratio ** k for k in range(periods)] for m, a in zip(final, step)])


def test_settled_means_known_answer():
    final, step = [-38e-6, 16.5e-6, 2e-6], [-1.5e-6, 3e-6, 0.0]
    means, ratio = spur.settled_means(settling(final, step, 0.4, 3))
    assert ratio == pytest.approx(0.4, rel=1e-9)
    assert means == pytest.approx(final, rel=1e-9, abs=1e-15)
    # a longer record uses its last three periods
    means, ratio = spur.settled_means(settling(final, step, 0.25, 6))
    assert ratio == pytest.approx(0.25, rel=1e-9)
    assert means == pytest.approx(final, rel=1e-9, abs=1e-15)


def test_settled_means_rising_and_falling_rows():
    means, _ = spur.settled_means(settling([1.0, 1.0], [0.5, -0.5], 0.5, 3))
    assert means == pytest.approx([1.0, 1.0], rel=1e-12)
    # already settled rows come back unchanged
    means, ratio = spur.settled_means(np.full((2, 3), 3.0))
    assert ratio == 0.0 and means == pytest.approx([3.0, 3.0])


@pytest.mark.parametrize("bad", [
    settling([1.0], [1.0], 1.2, 3),
    settling([1.0], [1.0], -0.5, 3),
    settling([1.0], [1.0], 0.9, 3),
    [[1.0, 2.0]],
    [1.0, 2.0, 3.0],
    [[1.0, np.nan, 2.0]],
])
def test_settled_means_bad_input_raises(bad):
    with pytest.raises(ValueError):
        spur.settled_means(bad)



def test_settled_means_within_scatter_are_taken_as_they_stand():
    # alternating at -0.5 a period, last difference 0.75; drifting at 0.9, last difference 0.09
    for ratio, last in ((-0.5, 0.75), (0.9, 0.09)):
        record = settling([2.0, -1.0], [1.0, -1.0], ratio, 3)
        means, found = spur.settled_means(record, scatter=1.001 * last)
        assert found == 0.0 and means == pytest.approx(record[:, -1], rel=1e-12)
        with pytest.raises(ValueError):
            spur.settled_means(record, scatter=0.999 * last)
    # a ratio inside the limit is still carried to the end, whatever the scatter
    means, found = spur.settled_means(settling([1.0], [1.0], 0.4, 3), scatter=10.0)
    assert found == pytest.approx(0.4) and means == pytest.approx([1.0])


@pytest.mark.parametrize("scatter", [-1e-9, float("nan")])
def test_settled_means_bad_scatter_raises(scatter):
    with pytest.raises(ValueError):
        spur.settled_means(np.full((2, 3), 3.0), scatter=scatter)
