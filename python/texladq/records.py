"""Per-cycle samples of a clocked transient: input values and the latched thermometer code."""

import numpy as np


def sample(times, vector, instants):
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise ValueError("no sampling instant")
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise ValueError("sampling instant outside the record")
    vector = np.asarray(vector, dtype=float)
    values = np.interp(instants, times, vector)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite value in the record")
    return values


def ones_count(times, bits, instants, supply):
    """Ones count of the code at each instant; a bit not within 20% of a rail fails the record."""
    total = np.zeros(len(instants), dtype=int)
    for name, vector in bits.items():
        levels = sample(times, vector, instants) / supply
        undecided = (levels > 0.2) & (levels < 0.8)
        if np.any(undecided):
            first = int(np.argmax(undecided))
            raise ValueError(f"{name} undecided at {instants[first]:.4e} s ({levels[first] * supply:.3f} V)")
        total += (levels >= 0.5).astype(int)
    return total
