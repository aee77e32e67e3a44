"""Comparator decision delay from the latch edge to the output, read from a transient record."""

import numpy as np

from .edges import crossings


def _crossings(times, vector, level):
    """Every crossing of level, in time order, with its direction (True for rising)."""
    rising = crossings(times, vector, level, rising=True)
    falling = crossings(times, vector, level, rising=False)
    order = np.argsort(np.concatenate([rising, falling]), kind="stable")
    moments = np.concatenate([rising, falling])[order]
    directions = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])[order]
    return moments, directions


def decision_delays(times, latch, output, supply, edges):
    """Delay from each listed latch edge to the output crossing mid-supply in the expected direction.

    edges is a list of (nominal time, expected output rising) pairs; the nominal time need only
    lie within 1 ns before the latch crosses mid-supply. The output must cross once, in the
    expected direction, before the next latch edge.
    """
    times = np.asarray(times, dtype=float)
    latch = np.asarray(latch, dtype=float)
    output = np.asarray(output, dtype=float)
    if times.ndim != 1 or len(times) < 2 or latch.shape != times.shape or output.shape != times.shape:
        raise ValueError("time, latch and output vectors must be equal and one-dimensional")
    level = supply / 2
    latch_times, latch_rising = _crossings(times, latch, level)
    rising_latch = latch_times[latch_rising]
    output_times, output_rising = _crossings(times, output, level)
    delays = []
    for nominal, expect_rising in edges:
        near = rising_latch[(rising_latch >= nominal) & (rising_latch <= nominal + 1e-9)]
        if len(near) != 1:
            raise ValueError(f"no single latch edge within 1 ns after {nominal:.4g} s")
        start = near[0]
        later = rising_latch[rising_latch > start]
        stop = later[0] if len(later) else times[-1]
        inside = (output_times > start) & (output_times < stop)
        if np.count_nonzero(inside) != 1:
            raise ValueError(f"output crosses {np.count_nonzero(inside)} times after the edge at {start:.4g} s")
        if bool(output_rising[inside][0]) != expect_rising:
            raise ValueError(f"output moves the wrong way after the edge at {start:.4g} s")
        delays.append(float(output_times[inside][0] - start))
    return delays


def average_power(times, supply, current, start, stop):
    """Mean power drawn from a supply of fixed voltage over [start, stop], current into the source."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (times[0] <= start < stop <= times[-1]):
        raise ValueError("power window must lie inside the record")
    grid = np.linspace(start, stop, 20001)
    # ngspice reports the current into the source's positive node, negative while it delivers
    return float(-supply * np.mean(np.interp(grid, times, current)))


def following_delays(times, starts, signal, supply):
    """Delay from each start time to the next rising mid-supply crossing of signal.

    Each crossing must come before the next start, so a missing edge raises instead of
    borrowing a later cycle's.
    """
    rising = crossings(times, signal, supply / 2, rising=True)
    starts = sorted(starts)
    delays = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else times[-1]
        inside = rising[(rising > start) & (rising < stop)]
        if len(inside) == 0:
            raise ValueError(f"no rising edge between {start:.4g} s and {stop:.4g} s")
        delays.append(float(inside[0] - start))
    return delays


def overdrive(times, difference, above, below, lead=50e-12):
    """Half the change of an input difference between a cycle above and a cycle below its threshold.

    The difference is read `lead` before each latch edge, above and below being those edges.
    """
    times = np.asarray(times, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if times.ndim != 1 or len(times) < 2 or difference.shape != times.shape:
        raise ValueError("time and difference vectors must be equal and one-dimensional")
    for edge in (above, below):
        if not times[0] <= edge - lead <= times[-1]:
            raise ValueError(f"latch edge at {edge:.4g} s lies outside the record")
    high, low = (float(np.interp(edge - lead, times, difference)) for edge in (above, below))
    value = (high - low) / 2
    if not np.isfinite(value):
        raise ValueError("overdrive is not finite")
    return value


def check_overdrives(values, target, tolerance):
    """Lowest and highest overdrive; fails unless every one lies within tolerance (a fraction) of target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite overdrives")
    low, high = float(values.min()), float(values.max())
    if low < target * (1 - tolerance) or high > target * (1 + tolerance):
        raise ValueError(f"overdrive {low * 1e3:.3f} to {high * 1e3:.3f} mV, not {target * 1e3:.2f} mV "
                         f"within {tolerance:.0%}")
    return low, high
