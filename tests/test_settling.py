import numpy as np
import pytest

from texladq import settling

TAU = 2e-9


def first_order(step=0.27, start=10e-9):
    times = np.linspace(0, 100e-9, 20001)
    vector = np.where(times < start, 0.0, step * (1 - np.exp(-(times - start) / TAU)))
    return times, vector


def test_first_order_step_settles_at_tau_ln_1000():
    times, vector = first_order()
    value = settling.settle_time(times, vector, 10e-9, 90e-9, 100e-9)
    assert value == pytest.approx(TAU * np.log(1000), rel=2e-3)


def test_negative_step_gives_the_same_time():
    times, vector = first_order(step=-0.27)
    value = settling.settle_time(times, vector, 10e-9, 90e-9, 100e-9)
    assert value == pytest.approx(TAU * np.log(1000), rel=2e-3)


def test_final_value_taken_early_hides_slow_settling():
    times, vector = first_order()
    early = settling.settle_time(times, vector, 10e-9, 19.9e-9, 20e-9)
    late = settling.settle_time(times, vector, 10e-9, 90e-9, 100e-9)
    assert early < 0.75 * late


def test_ringing_counts_its_last_excursion():
    times = np.linspace(0, 100e-9, 20001)
    t = np.clip(times - 10e-9, 0, None)
    vector = 0.2 * (1 - np.exp(-t / 3e-9) * np.cos(2 * np.pi * t / 4e-9))
    value = settling.settle_time(times, vector, 10e-9, 90e-9, 100e-9)
    assert 3e-9 * np.log(1000) - 2e-9 < value <= 3e-9 * np.log(1000) + 1e-10


def test_crossing_and_bad_windows():
    times = np.linspace(0, 10, 11)
    assert settling.crossing(times, times, 4.5) == pytest.approx(4.5)
    with pytest.raises(ValueError):
        settling.crossing(times, times, 4.5, rising=False)
    with pytest.raises(ValueError):
        settling.settle_time(times, times, 5, 4, 6)
    flat = np.ones(11)
    with pytest.raises(ValueError):
        settling.settle_time(times, flat, 1, 8, 10)


def test_error_at_reads_the_fraction_left():
    times, vector = first_order()
    left = settling.error_at(times, vector, 10e-9, 10e-9 + 3 * TAU, 90e-9, 100e-9)
    assert left == pytest.approx(-np.exp(-3), rel=1e-3)


def test_error_at_keeps_its_sign_for_a_falling_step():
    times, vector = first_order(step=-0.27)
    left = settling.error_at(times, vector, 10e-9, 10e-9 + 3 * TAU, 90e-9, 100e-9)
    assert left == pytest.approx(-np.exp(-3), rel=1e-3)
    overshoot = vector.copy()
    overshoot[(times > 29e-9) & (times < 31e-9)] = -0.27 * 1.002
    assert settling.error_at(times, overshoot, 10e-9, 30e-9, 90e-9, 100e-9) == pytest.approx(0.002, rel=1e-6)


def test_error_at_rejects_a_garbled_or_short_record():
    times, vector = first_order()
    garbled = vector.copy()
    garbled[15000] = np.nan
    with pytest.raises(ValueError):
        settling.error_at(times, garbled, 10e-9, 20e-9, 90e-9, 100e-9)
    with pytest.raises(ValueError):
        settling.settle_time(times, garbled, 10e-9, 90e-9, 100e-9)
    short = times < 50e-9
    with pytest.raises(ValueError):
        settling.error_at(times[short], vector[short], 10e-9, 20e-9, 90e-9, 100e-9)
    with pytest.raises(ValueError):
        settling.error_at(times, vector, 10e-9, 95e-9 + 10e-9, 90e-9, 100e-9)
