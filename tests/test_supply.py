# ============================================================================
# test_supply.py  mean supply power
# ============================================================================
import numpy as np
import pytest

from nermash import supply


def test_constant_current():
    time = np.linspace(0, 50e-9, 501)
    assert supply.mean_power(time, np.full(501, 10e-3), 1.2, 10e-9) == pytest.approx(12e-3)


def test_only_the_window_counts():
    time = np.linspace(0, 50e-9, 5001)
    current = np.where(time < 20e-9, 100e-3, 20e-3)
    assert supply.mean_power(time, current, 1.2, 25e-9) == pytest.approx(24e-3)
    assert supply.mean_power(time, current, 1.2, 0.0) > 40e-3


def test_a_ripple_averages_out_over_whole_periods():
    time = np.linspace(0, 16e-9, 16001)
    current = 30e-3 + 20e-3 * np.sin(2 * np.pi * 125e6 * time)
    assert supply.mean_power(time, current, 1.0, 0.0) == pytest.approx(30e-3, rel=1e-4)


def test_refuses_a_window_outside_the_run():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(ValueError):
        supply.mean_power(time, np.ones(501), 1.2, 60e-9)
    with pytest.raises(ValueError):
        supply.mean_power(time, np.ones(400), 1.2, 10e-9)
    with pytest.raises(ValueError):
        supply.mean_power(time, np.full(501, np.nan), 1.2, 10e-9)
