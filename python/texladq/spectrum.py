"""Spectral figures of a sampled sine: SNDR in a band, from a windowed FFT."""

import numpy as np

WINDOW_BINS = 4  # half-width of the Blackman-Harris main lobe in bins


def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("need a one-dimensional record of at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite sample")
    window = blackman_harris(len(samples))
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    return np.abs(spectrum) ** 2 / np.sum(window ** 2)


def sndr_db(samples, sample_rate, bandwidth, tone_hz):
    """Signal to noise and distortion in 0..bandwidth, the tone's own bins excluded from the noise."""
    power = power_spectrum(samples)
    bin_hz = sample_rate / len(samples)
    tone_bin = int(round(tone_hz / bin_hz))
    band_bin = int(np.floor(bandwidth / bin_hz))
    if tone_bin < WINDOW_BINS + 1 or tone_bin > band_bin - WINDOW_BINS:
        raise ValueError("tone must lie inside the band, clear of DC and the band edge")
    tone = slice(tone_bin - WINDOW_BINS, tone_bin + WINDOW_BINS + 1)
    signal = np.sum(power[tone])
    noise = np.sum(power[WINDOW_BINS + 1:band_bin + 1]) - signal
    if noise <= 0:
        raise ValueError("no noise left in the band")
    return 10 * np.log10(signal / noise)
