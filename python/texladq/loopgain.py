"""Loop gain from a Tian probe and its phase margin.

The probe is a series voltage source between the driving side (y) and the loaded side (x) of the
loop, plus a current source into x. With the loop gain T defined so that the closed loop is
1 / (1 + T), Middlebrook's relation 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) gives
T = (Tv Ti - 1) / (Tv + Ti + 2).
"""

import numpy as np


def voltage_ratio(loaded, driving):
    """Tv = -v(y)/v(x) of the voltage-injection run."""
    loaded = np.asarray(loaded, dtype=complex)
    driving = np.asarray(driving, dtype=complex)
    if np.any(loaded == 0):
        raise ValueError("loaded-side voltage is zero: the probe was not excited")
    return -driving / loaded


def current_ratio(driver_current, injected):
    """Ti = -i_d/(i_d + I) of the current-injection run, i_d flowing from the driver into x."""
    driver_current = np.asarray(driver_current, dtype=complex)
    total = driver_current + injected
    if np.any(total == 0):
        raise ValueError("no current reaches the loaded side")
    return -driver_current / total


def tian(voltage_gain, current_gain):
    """Loop gain T from Tv and Ti."""
    voltage_gain = np.asarray(voltage_gain, dtype=complex)
    current_gain = np.asarray(current_gain, dtype=complex)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def probe_loop_gain(loaded, driving, driver_current, injected):
    """T from the loaded- and driving-side voltages of the voltage run and the driver current of the current run."""
    return tian(voltage_ratio(loaded, driving), current_ratio(driver_current, injected))


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float).real
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be vectors of one length")
    if len(frequency) < 8:
        raise ValueError(f"only {len(frequency)} frequency points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(response)):
        raise ValueError("response holds non-finite values")
    return frequency, response


def unwrapped_phase_deg(response):
    """Phase in degrees, continuous, with the first point in (-180, 180]."""
    phase = np.unwrap(np.angle(response))
    return np.degrees(phase)


def crossings(frequency, response):
    """Frequencies where |response| falls through 1, by log interpolation, with the phase there."""
    frequency, response = _checked(frequency, response)
    magnitude_db = 20 * np.log10(np.abs(response))
    phase = unwrapped_phase_deg(response)
    found = []
    for k in np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0)):
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        found.append((float(10 ** log_f), float(phase[k] + share * (phase[k + 1] - phase[k]))))
    return found


def phase_margin(frequency, loop_gain):
    """Worst phase margin in degrees over every unity crossing, and the first crossing frequency.

    The margin is 180 degrees plus the phase of T, with the phase taken continuously from the
    lowest frequency, where a negative-feedback loop starts near 0 degrees. A loop that starts
    below unity or never falls through it has no margin to read, so it raises.
    """
    frequency, loop_gain = _checked(frequency, loop_gain)
    if abs(loop_gain[0]) <= 1:
        raise ValueError(f"loop gain {abs(loop_gain[0]):.3g} at {frequency[0]:.3g} Hz is below unity")
    start = np.degrees(np.angle(loop_gain[0]))
    if abs(start) > 90:
        raise ValueError(f"loop starts at {start:.1f} degrees: positive feedback or a swapped probe")
    found = crossings(frequency, loop_gain)
    if not found:
        raise ValueError("loop gain never falls through unity inside the sweep")
    margins = [180 + phase for _, phase in found]
    return float(min(margins)), found[0][0]


def unity_frequency(frequency, response):
    """First frequency where |response| falls through 1."""
    found = crossings(frequency, response)
    if not found:
        raise ValueError("response never falls through unity inside the sweep")
    return found[0][0]


def worst(values):
    """Smallest of named figures, as (name, value); every value must be a finite number."""
    if not values:
        raise ValueError("nothing to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    name = min(values, key=values.get)
    return name, values[name]
