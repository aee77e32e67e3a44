"""Edges of clock waveforms: crossing times, transition times and the delays between edges."""

from collections import namedtuple

import numpy as np

Edge = namedtuple("Edge", "time rising duration")


def checked(times, vector):
    """Time and vector as float arrays, refused if they cannot be a transient record."""
    times = np.asarray(times, dtype=float)
    vector = np.asarray(vector, dtype=float)
    if times.ndim != 1 or times.shape != vector.shape:
        raise ValueError(f"time and vector differ in shape: {times.shape} and {vector.shape}")
    if len(times) < 2:
        raise ValueError("record holds fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(vector))):
        raise ValueError("record holds non-finite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("time does not increase")
    return times, vector


def crossings(times, vector, level, rising=True):
    """Every time at which vector crosses level in the given direction, interpolated linearly."""
    times, vector = checked(times, vector)
    above = vector >= level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    share = (level - vector[index]) / (vector[index + 1] - vector[index])
    return times[index] + share * (times[index + 1] - times[index])


def transitions(times, vector, supply, low=0.1, high=0.9):
    """Every full-swing edge: its middle crossing, direction and low-to-high duration.

    An edge counts only if it crosses both the low and the high fraction of supply between
    the neighbouring middle crossings, so a runt pulse raises instead of passing as an edge.
    """
    times, vector = checked(times, vector)
    if supply <= 0:
        raise ValueError("supply must be positive")
    middle = 0.5 * supply
    found = []
    for rising in (True, False):
        for time in crossings(times, vector, middle, rising):
            found.append((time, rising))
    found.sort()
    bounds = [times[0]] + [time for time, _ in found] + [times[-1]]
    edges = []
    for number, (time, rising) in enumerate(found):
        before, after = bounds[number], bounds[number + 2]
        start_level, end_level = (low, high) if rising else (high, low)
        starts = crossings(times, vector, start_level * supply, rising)
        ends = crossings(times, vector, end_level * supply, rising)
        starts = starts[(starts >= before) & (starts <= time)]
        ends = ends[(ends >= time) & (ends <= after)]
        if len(starts) == 0 or len(ends) == 0:
            raise ValueError(f"edge at {time:.4g} s does not swing from {low} to {high} of the supply")
        edges.append(Edge(float(time), rising, float(ends[0] - starts[-1])))
    return edges


def edge_times(edges, rising):
    """Middle crossing times of the edges of one direction."""
    return np.array([edge.time for edge in edges if edge.rising == rising])


def first_after(events, start, within):
    """The earliest event at or after start and no later than start + within."""
    events = np.asarray(events, dtype=float)
    chosen = events[(events >= start) & (events <= start + within)]
    if len(chosen) == 0:
        raise ValueError(f"no event within {within:.4g} s after {start:.4g} s")
    return float(np.min(chosen))


def mean_power(times, current, supply, start, stop):
    """Mean of supply times the current drawn from it, trapezoidal over [start, stop]."""
    times, current = checked(times, current)
    if not (times[0] <= start < stop <= times[-1]):
        raise ValueError("power window must lie inside the record")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(supply * energy / (stop - start))
