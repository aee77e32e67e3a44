"""Open-loop gain of a fully differential OTA against its output swing, from forced-output sweeps.

The outputs are forced to a common mode and a differential level; at each level the CMFB gate is
swept, and the point where the output common-mode current vanishes is the one the CMFB would hold.
There the differential output current at zero input and at a small input step gives the output
conductance and the transconductance, and the gain is their ratio.
"""

import numpy as np


def _check(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("non-finite value in the sweep")
    return arrays


def balanced_row(gate, common):
    """Interpolated position along the gate sweep where the common-mode current crosses zero."""
    gate, common = _check(gate, common)
    signs = np.sign(common)
    changes = np.flatnonzero(signs[:-1] * signs[1:] <= 0)
    if len(changes) != 1:
        raise ValueError(f"common-mode current crosses zero {len(changes)} times over the gate sweep")
    index = changes[0]
    share = common[index] / (common[index] - common[index + 1])
    return index, share


def gain_curve(levels, gate, common, differential, stepped, step):
    """Gain (V/V) at each forced differential level.

    common, differential and stepped are arrays of shape (levels, gate points): the common-mode
    output current, and the differential output current at zero input and at an input of 'step'.
    """
    levels, gate, common, differential, stepped = _check(levels, gate, common, differential, stepped)
    shape = (len(levels), len(gate))
    if common.shape != shape or differential.shape != shape or stepped.shape != shape:
        raise ValueError(f"sweep arrays must have shape {shape}")
    if len(levels) < 5 or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise and number at least 5")
    if step == 0:
        raise ValueError("zero input step")
    current = np.empty(len(levels))
    transconductance = np.empty(len(levels))
    for row in range(len(levels)):
        index, share = balanced_row(gate, common[row])
        here = differential[row, index] + share * (differential[row, index + 1] - differential[row, index])
        moved = stepped[row, index] + share * (stepped[row, index + 1] - stepped[row, index])
        current[row] = here
        transconductance[row] = (moved - here) / step
    conductance = np.gradient(current, levels)
    if np.any(conductance == 0):
        raise ValueError("zero output conductance")
    return np.abs(transconductance / conductance)


def at_level(levels, gains, level):
    levels, gains = _check(levels, gains)
    if not levels[0] <= level <= levels[-1]:
        raise ValueError(f"level {level} outside the sweep")
    return float(np.interp(level, levels, gains))


def swing_limits(levels, gains, drop_db=6.0):
    """Differential levels on either side of zero where the gain first falls drop_db below its value at zero."""
    levels, gains = _check(levels, gains)
    centre = at_level(levels, gains, 0.0)
    floor = centre * 10 ** (-drop_db / 20)
    limits = []
    for side in (1, -1):
        order = levels * side >= 0
        ordered = np.argsort(levels[order] * side)
        span, values = levels[order][ordered], gains[order][ordered]
        below = np.flatnonzero(values < floor)
        if len(below) == 0:
            raise ValueError("gain never falls by the drop inside the sweep; widen it")
        first = below[0]
        if first == 0:
            raise ValueError("gain already below the drop at zero")
        fraction = (values[first - 1] - floor) / (values[first - 1] - values[first])
        limits.append(float(span[first - 1] + fraction * (span[first] - span[first - 1])))
    return limits[0], limits[1]
