import numpy as np
import pytest

from texladq import spectrum

RATE = 25.6e6
BAND = 200e3
LENGTH = 1 << 14


def coherent_tone(cycles):
    return cycles * RATE / LENGTH


def test_white_noise_gives_known_sndr():
    tone = coherent_tone(31)
    time = np.arange(LENGTH) / RATE
    amplitude = 0.5
    target_db = 60.0
    in_band_share = BAND / (RATE / 2)
    sigma = np.sqrt(amplitude ** 2 / 2 / 10 ** (target_db / 10) / in_band_share)
    noise = np.random.default_rng(7).normal(0, sigma, LENGTH)
    value = spectrum.sndr_db(amplitude * np.sin(2 * np.pi * tone * time) + noise, RATE, BAND, tone)
    assert value == pytest.approx(target_db, abs=0.6)


def test_third_harmonic_gives_known_sndr():
    tone = coherent_tone(31)
    time = np.arange(LENGTH) / RATE
    signal = 0.5 * np.sin(2 * np.pi * tone * time) + 0.5 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * tone * time)
    assert spectrum.sndr_db(signal, RATE, BAND, tone) == pytest.approx(50.0, abs=0.05)


def test_amplitude_doubling_moves_sndr_by_6db():
    tone = coherent_tone(31)
    time = np.arange(LENGTH) / RATE
    harmonic = 1e-3 * np.sin(2 * np.pi * 3 * tone * time)
    small = spectrum.sndr_db(0.25 * np.sin(2 * np.pi * tone * time) + harmonic, RATE, BAND, tone)
    large = spectrum.sndr_db(0.5 * np.sin(2 * np.pi * tone * time) + harmonic, RATE, BAND, tone)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.05)


def test_bad_records_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(10), RATE, BAND, 50e3)
    record = np.sin(np.arange(LENGTH) * 0.01)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, RATE, BAND, 50e3)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.sin(np.arange(LENGTH) * 0.01), RATE, BAND, 5e6)
