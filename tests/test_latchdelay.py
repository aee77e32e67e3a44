import numpy as np
import pytest

from texladq import latchdelay

SUPPLY = 1.2


def ramp_record(latch_edges, output_edges, stop=40e-9):
    """Latch and output records with linear 100 ps edges at the given (time, rising) pairs."""
    times = np.linspace(0.0, stop, 40001)

    def wave(edges, start_high=False):
        level = np.full_like(times, SUPPLY if start_high else 0.0)
        for time, rising in edges:
            share = np.clip((times - (time - 50e-12)) / 100e-12, 0.0, 1.0)
            target = share * SUPPLY if rising else (1 - share) * SUPPLY
            level = np.where(times >= time - 50e-12, target, level)
        return level

    return times, wave(latch_edges), wave(output_edges)


def test_known_delays_in_both_directions():
    times, latch, output = ramp_record([(5e-9, True), (8e-9, False), (25e-9, True), (28e-9, False)],
                                       [(5.7e-9, True), (26.2e-9, False)])
    delays = latchdelay.decision_delays(times, latch, output, SUPPLY, [(4.5e-9, True), (24.5e-9, False)])
    assert delays == pytest.approx([0.7e-9, 1.2e-9], abs=2e-12)


def test_wrong_direction_fails():
    times, latch, output = ramp_record([(5e-9, True), (8e-9, False)], [(5.7e-9, True)])
    with pytest.raises(ValueError):
        latchdelay.decision_delays(times, latch, output, SUPPLY, [(4.5e-9, False)])


def test_following_delays_in_either_order():
    times, _, signal = ramp_record([], [(7e-9, True), (12e-9, False), (27.5e-9, True), (32e-9, False)])
    forward = latchdelay.following_delays(times, [5e-9, 25e-9], signal, SUPPLY)
    backward = latchdelay.following_delays(times, [25e-9, 5e-9], signal, SUPPLY)
    assert forward == pytest.approx([2.0e-9, 2.5e-9], abs=2e-12)
    assert backward == forward


def test_missing_following_edge_fails():
    times, _, signal = ramp_record([], [(27.5e-9, True), (32e-9, False)])
    with pytest.raises(ValueError):
        latchdelay.following_delays(times, [5e-9, 25e-9], signal, SUPPLY)


def test_truncated_record_fails():
    times, latch, output = ramp_record([(5e-9, True), (8e-9, False)], [(5.7e-9, True)])
    with pytest.raises(ValueError):
        latchdelay.decision_delays(times, latch, output[:-10], SUPPLY, [(4.5e-9, True)])


def test_overdrive_known_answer():
    times = np.linspace(0, 10e-9, 1001)
    # +2.5 mV before the first edge at 3 ns, -1.5 mV before the second at 7 ns
    difference = np.where(times < 5e-9, 2.5e-3, -1.5e-3)
    assert latchdelay.overdrive(times, difference, 3e-9, 7e-9) == pytest.approx(2e-3)
    assert latchdelay.overdrive(times, difference, 7e-9, 3e-9) == pytest.approx(-2e-3)


def test_overdrive_outside_or_garbled_fails():
    times = np.linspace(0, 10e-9, 1001)
    difference = np.full_like(times, 1e-3)
    with pytest.raises(ValueError):
        latchdelay.overdrive(times, difference, 3e-9, 12e-9)
    difference[300] = np.nan
    with pytest.raises(ValueError):
        latchdelay.overdrive(times, difference, 3.05e-9, 7e-9)
    with pytest.raises(ValueError):
        latchdelay.overdrive(times[:-1], difference, 3e-9, 7e-9)


def test_overdrive_check_in_either_order():
    assert latchdelay.check_overdrives([1.9e-3, 2.1e-3], 2e-3, 0.2) == pytest.approx((1.9e-3, 2.1e-3))
    assert latchdelay.check_overdrives([2.1e-3, 1.9e-3], 2e-3, 0.2) == pytest.approx((1.9e-3, 2.1e-3))
    for values in ([1.9e-3, 2.5e-3], [2.5e-3, 1.9e-3], [1.5e-3, 2e-3], [2e-3, -2e-3], [2e-3, float("nan")], []):
        with pytest.raises(ValueError):
            latchdelay.check_overdrives(values, 2e-3, 0.2)
