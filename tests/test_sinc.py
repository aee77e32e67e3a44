import numpy as np
import pytest

from texladq import sinc


def test_sinc3_dc_gain_and_length():
    out = sinc.sinc3(np.full(100, 0.25), 8)
    assert len(out) == 100 - 3 * 7
    assert np.allclose(out, 0.25)


def test_sinc3_impulse_response_is_triple_box():
    impulse = np.zeros(40)
    impulse[20] = 1.0
    response = np.convolve(np.convolve(np.ones(4), np.ones(4)), np.ones(4)) / 64
    out = sinc.sinc3(np.concatenate([np.zeros(9), impulse, np.zeros(9)]), 4)
    assert np.isclose(out.sum(), 1.0)
    assert np.allclose(np.sort(out[out > 0]), np.sort(response))


def test_thermometer_levels_and_sign():
    assert sinc.thermometer_value(8) == pytest.approx(0.6)
    assert sinc.thermometer_value(0) == pytest.approx(-0.6)
    assert sinc.thermometer_value(6) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        sinc.thermometer_value(9)


def test_offset_gives_known_tracking_error():
    reference = 0.3 * np.sin(np.arange(600) * 2 * np.pi / 512)
    assert sinc.tracking_error_pct(reference + 0.006, reference, 16) == pytest.approx(0.5, rel=1e-9)
    assert sinc.tracking_error_pct(reference - 0.012, reference, 16) == pytest.approx(1.0, rel=1e-9)


def test_mismatched_or_short_records_fail():
    with pytest.raises(ValueError):
        sinc.tracking_error_pct(np.zeros(100), np.zeros(99), 8)
    with pytest.raises(ValueError):
        sinc.sinc3(np.zeros(10), 8)
