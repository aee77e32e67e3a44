"""Sinc filters and the tracking error of a modulator output against its input."""

import numpy as np

FULL_SCALE_SPAN = 1.2  # V, differential peak to peak
LEVELS = 9


def sinc3(samples, length):
    """Three cascaded moving averages of the given length, at the input rate, delay 3(length-1)/2."""
    samples = np.asarray(samples, dtype=float)
    if length < 1 or len(samples) < 3 * length:
        raise ValueError("record shorter than the filter")
    kernel = np.ones(length) / length
    out = samples
    for _ in range(3):
        out = np.convolve(out, kernel, mode="valid")
    return out


def thermometer_value(codes, reference=0.6):
    """Differential output in volts of a 9-level DAC for codes 0..8 (ones count)."""
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes > LEVELS - 1)):
        raise ValueError("code outside 0..8")
    return reference * (2.0 * codes / (LEVELS - 1) - 1.0)


def tracking_error_pct(output, reference, length):
    """Rms difference of the two records after the same sinc3 filter, in percent of the full-scale span."""
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if output.shape != reference.shape:
        raise ValueError("output and input records differ in length")
    difference = sinc3(output, length) - sinc3(reference, length)
    return 100.0 * np.sqrt(np.mean(difference ** 2)) / FULL_SCALE_SPAN
