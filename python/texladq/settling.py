"""Settling time of a step against the value it reaches when left to settle."""

import numpy as np

from . import edges


def crossing(times, vector, level, rising=True, after=0.0):
    """First time after 'after' at which vector crosses level in the given direction."""
    found = edges.crossings(times, vector, level, rising)
    found = found[found > after]
    if len(found) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return float(found[0])


def _checked(times, vector, start, final_from, final_to):
    times = np.asarray(times, dtype=float)
    vector = np.asarray(vector, dtype=float)
    if times.shape != vector.shape or times.ndim != 1:
        raise ValueError("times and vector must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(vector))):
        raise ValueError("record holds a non-finite value")
    if not (times[0] <= start < final_from < final_to <= times[-1]):
        raise ValueError("start and final window must lie inside the record, in order")
    window = (times >= final_from) & (times <= final_to)
    if np.count_nonzero(window) < 2:
        raise ValueError("final window holds too few points")
    final = float(np.mean(vector[window]))
    initial = float(np.interp(start, times, vector))
    if final == initial:
        raise ValueError("no step")
    return times, vector, final, initial


def error_at(times, vector, start, when, final_from, final_to):
    """Signed error at 'when', as a fraction of the step from 'start' to the final value."""
    times, vector, final, initial = _checked(times, vector, start, final_from, final_to)
    if not start <= when <= final_to:
        raise ValueError("the time read lies outside the step")
    return (float(np.interp(when, times, vector)) - final) / (final - initial)


def settle_time(times, vector, start, final_from, final_to, tolerance=1e-3):
    """Time from start until vector stays within tolerance times the step of its final value.

    The final value is the mean over [final_from, final_to], a window that must lie long after the
    step, and the step is measured from the value at start.
    """
    times, vector, final, initial = _checked(times, vector, start, final_from, final_to)
    step = final - initial
    band = abs(step) * tolerance
    span = (times >= start) & (times <= final_to)
    outside = np.flatnonzero(span & (np.abs(vector - final) > band))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] > final_to:
        raise ValueError("never settles inside the record")
    error_here = abs(vector[last] - final) - band
    error_next = abs(vector[last + 1] - final) - band
    share = error_here / (error_here - error_next)
    return float(times[last] + share * (times[last + 1] - times[last]) - start)
