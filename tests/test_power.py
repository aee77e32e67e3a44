import numpy as np
import pytest

from texladq import power


def test_constant_supply_power_and_sign():
    times = np.linspace(0, 100e-9, 101)
    volts = np.full_like(times, 1.2)
    drawn = power.average_power(times, {"vdd": volts}, {"vdd": np.full_like(times, -1e-3)}, 10e-9, 2, 39.0625e-9)
    assert drawn == pytest.approx(1.2e-3)
    returned = power.average_power(times, {"vdd": volts}, {"vdd": np.full_like(times, 1e-3)}, 10e-9, 2, 39.0625e-9)
    assert returned == pytest.approx(-1.2e-3)


def test_sources_add():
    times = np.linspace(0, 100e-9, 101)
    volts = {"vdd": np.full_like(times, 1.2), "vrefp": np.full_like(times, 0.9)}
    amps = {"vdd": np.full_like(times, -1e-3), "vrefp": np.full_like(times, -1e-4)}
    assert power.average_power(times, volts, amps, 0, 2, 39.0625e-9) == pytest.approx(1.29e-3)


def test_uncovered_window_or_missing_current_fails():
    times = np.linspace(0, 50e-9, 51)
    volts = {"vdd": np.full_like(times, 1.2)}
    with pytest.raises(ValueError):
        power.average_power(times, volts, {"vdd": np.zeros_like(times)}, 0, 2, 39.0625e-9)
    with pytest.raises(ValueError):
        power.average_power(times, volts, {}, 0, 1, 39.0625e-9)
