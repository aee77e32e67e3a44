"""Quantizer thresholds read by bisection in test mode, and their error from ideal.

Threshold k belongs to output Dk, lowest first. Inputs and thresholds at the pins are
differential (INP - INN); the modulator input sees them divided by ku.
"""

import math

import numpy as np

from texladq import rawfile

KU = 0.5
FULL_SCALE = 0.6
COUNT = 8
IDEAL_INPUT = tuple(FULL_SCALE * (2 * k - 7) / 8 for k in range(COUNT))


def ideal_pin_thresholds(ku=KU):
    """The eight thresholds at INP - INN in test mode, lowest first."""
    return [value * ku for value in IDEAL_INPUT]


def input_errors(pin_thresholds, ku=KU, ideal=IDEAL_INPUT):
    """Errors of each threshold referred to the modulator input, paired by output index."""
    values = [float(value) for value in pin_thresholds]
    if len(values) != len(ideal):
        raise ValueError(f"{len(values)} thresholds given, {len(ideal)} expected")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("threshold list holds a value that is not finite")
    return [value / ku - target for value, target in zip(values, ideal)]


def worst_error(errors):
    """Largest error magnitude of a list, whatever its order."""
    values = [float(value) for value in errors]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite errors to judge")
    return max(abs(value) for value in values)


class Bisection:
    """Brackets of the eight pin thresholds, halved once per round."""

    def __init__(self, centres, half_width):
        self.lower = [centre - half_width for centre in centres]
        self.upper = [centre + half_width for centre in centres]
        self.initial = (list(self.lower), list(self.upper))
        self.rounds = 0

    def guesses(self):
        return [(low + high) / 2 for low, high in zip(self.lower, self.upper)]

    def update(self, above):
        """above[k] is true when Dk was high at guess k, so threshold k lies below it."""
        if len(above) != len(self.lower):
            raise ValueError(f"{len(above)} decisions for {len(self.lower)} thresholds")
        for k, (guess, high) in enumerate(zip(self.guesses(), above)):
            if high:
                self.upper[k] = guess
            else:
                self.lower[k] = guess
        self.rounds += 1

    def estimates(self):
        """Bracket centres; a bracket that never left an initial edge means the threshold lies outside."""
        first_lower, first_upper = self.initial
        for k in range(len(self.lower)):
            if self.lower[k] == first_lower[k] or self.upper[k] == first_upper[k]:
                raise ValueError(f"threshold {k} lies outside its initial bracket "
                                 f"[{first_lower[k]:.4f}, {first_upper[k]:.4f}] V")
        return self.guesses()

    def resolution(self):
        return max(high - low for low, high in zip(self.lower, self.upper))


def read_decisions(path, sample_times, supply, names=None, latch_windows=None, latch="v(latch)"):
    """Logic levels of D0..D7 at each sample time, as rows of booleans.

    A level between 20% and 80% of the supply at a sample time is an undecided output and fails.
    With latch_windows, the latch must rise through mid-supply exactly once in each (start, stop).
    """
    names = names or [f"v(d{k})" for k in range(COUNT)]
    plot = rawfile.read(path)
    if "time" not in plot:
        raise ValueError(f"{path}: no time vector")
    plot.require(list(names) + ([latch] if latch_windows is not None else []))
    times = plot["time"]
    if not np.all(np.diff(times) > 0):
        raise ValueError(f"{path}: time is not increasing")
    if latch_windows is not None:
        level = plot[latch] >= supply / 2
        rising = times[1:][level[1:] & ~level[:-1]]
        for start, stop in latch_windows:
            count = np.count_nonzero((rising > start) & (rising < stop))
            if count != 1:
                raise ValueError(f"{path}: latch rises {count} times between {start:.4g} and {stop:.4g} s")
    rows = []
    for when in sample_times:
        if not times[0] <= when <= times[-1]:
            raise ValueError(f"{path}: sample at {when:.4g} s lies outside the record")
        row = []
        for name in names:
            level = float(np.interp(when, times, plot[name])) / supply
            if 0.2 < level < 0.8:
                raise ValueError(f"{path}: {name} at {level:.2f} of the supply at {when:.4g} s")
            row.append(level >= 0.8)
        rows.append(row)
    return rows


def pwl(times, values, edge):
    """PWL source text holding each value from its time, with straight edges of the given length."""
    points = [f"0 {values[0]:.6f}"]
    for when, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{when:.6e} {before:.6f} {when + edge:.6e} {after:.6f}")
    return "pwl(" + " ".join(points) + ")"
