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


def test_partial_period_known_tone():
    # 60 cycles from the 16th, about a third of the 150 kHz period, as the supply-rejection bench samples
    times = 200e-9 + (np.arange(16, 76) + 1) * 39.0625e-9
    samples = 36e-6 * np.sin(2 * np.pi * 150e3 * times + 0.3) - 4e-3
    assert tonefit.partial_tone_amplitude(times, samples, 150e3) == pytest.approx(36e-6, rel=1e-6)
    assert tonefit.partial_tone_amplitude(times, -samples, 150e3) == pytest.approx(36e-6, rel=1e-6)
    with pytest.raises(ValueError, match="shorter"):
        tonefit.partial_tone_amplitude(times[:30], samples[:30], 150e3)
    with pytest.raises(ValueError, match="non-finite"):
        tonefit.partial_tone_amplitude(times, np.where(times > times[40], np.nan, samples), 150e3)


def test_reset_integrator_referral():
    # Cs1 = Ci1 = 500 fF refer by 2.0; counting the summing node's 60 fF too would read 0.5 dB high
    gain = tonefit.reset_integrator_gain(500e-15, 500e-15)
    assert gain == pytest.approx(2.0)
    assert tonefit.psrr_db(0.02, 40e-6, gain) == pytest.approx(60.0, abs=0.01)
    assert tonefit.psrr_db(0.02, 40e-6, (500 + 500 + 60) / 500) > 60.5
    assert tonefit.reset_integrator_gain(250e-15, 500e-15) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        tonefit.reset_integrator_gain(0.0, 500e-15)
