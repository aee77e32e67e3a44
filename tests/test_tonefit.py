import numpy as np
import pytest

from texladq import tonefit


def test_known_tone_on_offset_and_drift():
    times = np.arange(171) * 39.0625e-9
    samples = 1e-3 * np.sin(2 * np.pi * 150e3 * times + 0.7) + 0.02 + 3e3 * times
    assert tonefit.tone_amplitude(times, samples, 150e3) == pytest.approx(1e-3, rel=1e-6)


def test_other_frequency_is_rejected():
    times = np.arange(513) * 39.0625e-9
    samples = 1e-3 * np.sin(2 * np.pi * 450e3 * times)
    assert tonefit.tone_amplitude(times, samples, 150e3) < 3e-5


def test_psrr_known_value_and_direction():
    assert tonefit.psrr_db(0.02, 0.02 * 1.9 / 1000, 1.9) == pytest.approx(60.0)
    assert tonefit.psrr_db(0.02, 0.04, 1.0) == pytest.approx(-6.0206, abs=1e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        tonefit.tone_amplitude(np.arange(20) * 1e-9, np.zeros(20), 150e3)
    with pytest.raises(ValueError):
        tonefit.psrr_db(0.02, 0.0, 1.9)
    with pytest.raises(ValueError):
        tonefit.tone_amplitude(np.arange(10), np.zeros(9), 1.0)
