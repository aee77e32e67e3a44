"""Least-squares fit of a tone of known frequency, and supply rejection from it."""

import numpy as np


def tone_amplitude(times, samples, frequency):
    """Peak amplitude of the component at frequency, fitted with an offset and a linear drift."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or len(times) < 8:
        raise ValueError("need at least 8 matching times and samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise ValueError("non-finite sample")
    step = np.median(np.diff(times))
    if (times[-1] - times[0] + step) * frequency < 1.0:
        raise ValueError("record shorter than one period of the tone")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times), times - times[0]])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def psrr_db(supply_amplitude, output_amplitude, noise_gain):
    """Input-referred rejection: the supply tone over the output tone divided by the noise gain."""
    if supply_amplitude <= 0 or noise_gain <= 0:
        raise ValueError("supply amplitude and noise gain must be positive")
    if output_amplitude <= 0:
        raise ValueError("no tone found at the output")
    return float(20 * np.log10(supply_amplitude * noise_gain / output_amplitude))
