"""Least-squares fit of a tone of known frequency, and supply rejection from it."""

import numpy as np


def _fit(times, samples, frequency, least_periods, drift):
    """Peak amplitude of the tone in a least-squares fit with an offset, and a linear drift if asked."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or len(times) < 8:
        raise ValueError("need at least 8 matching times and samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise ValueError("non-finite sample")
    step = np.median(np.diff(times))
    if (times[-1] - times[0] + step) * frequency < least_periods:
        raise ValueError(f"record shorter than {least_periods:g} of a period of the tone")
    phase = 2 * np.pi * frequency * times
    columns = [np.cos(phase), np.sin(phase), np.ones_like(times)] + [times - times[0]] * drift
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def tone_amplitude(times, samples, frequency):
    """Peak amplitude of the component at frequency, fitted with an offset and a linear drift."""
    return _fit(times, samples, frequency, 1.0, True)


def partial_tone_amplitude(times, samples, frequency, least_share=0.25):
    """Peak amplitude of the component at frequency, from a record shorter than one period.

    The fit takes the tone and an offset only, because over part of a period a drift cannot be
    told from the tone. It serves records without memory, whose samples settle within a cycle.
    """
    return _fit(times, samples, frequency, least_share, False)


def reset_integrator_gain(sampling, integrating):
    """Gain from the OTA's input to the integrator's output, (Cs + Ci) / Ci, with Ci reset in every phase 1.

    The summing node's own capacitance already holds the offset when phase 2 starts, so it adds no gain.
    """
    if sampling <= 0 or integrating <= 0:
        raise ValueError("capacitances must be positive")
    return (sampling + integrating) / integrating


def psrr_db(supply_amplitude, output_amplitude, noise_gain):
    """Input-referred rejection: the supply tone over the output tone divided by the noise gain."""
    if supply_amplitude <= 0 or noise_gain <= 0:
        raise ValueError("supply amplitude and noise gain must be positive")
    if output_amplitude <= 0:
        raise ValueError("no tone found at the output")
    return float(20 * np.log10(supply_amplitude * noise_gain / output_amplitude))
