"""Capacitive ladder of the quantizer: exact ratios, node gains and thresholds with shunt capacitance.

Each chain is Vin, C0, node 0, C1, ..., node n-1, Cn, with Cn split in equal halves, one
stepped by the reference and one held. Thresholds are differential, at the ladder input.
"""

from fractions import Fraction

import numpy as np

KU = 0.5
REFERENCE = 0.6
FULL_SCALE = 0.6

# built grid in units (C0..C3, both halves of C4) and the shunt it is solved for, as a fraction of C0
GRID = (60, 51, 82, 113, 14)
GRID_SHUNT = 0.045


def exact_ratios(levels_per_side=4):
    """C1..Cn over C0 for 2n + 1 levels and no shunt.

    C1..Cn-1 follow the closed form of 'A Compact Switched-Capacitor Multi-Bit Quantizer for
    Low-Power High-Resolution Delta-Sigma ADCs' (section III). Cn is solved here so that the outer
    threshold is exact with the split Cn, which gives 5/24 for n = 4.
    """
    n = levels_per_side
    ratios = [Fraction(4 * (j + n) ** 2 - 1, 4 * n * (1 + 2 * n)) for j in range(1, n)]
    target = (2 * n - 1) / (2 * n) * FULL_SCALE * KU

    def outer_error(last):
        capacitors = [1.0] + [float(ratio) for ratio in ratios] + [last]
        return thresholds(capacitors, 0.0)[-1] - target

    low, high = 1e-3, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if outer_error(middle) > 0:
            high = middle
        else:
            low = middle
    ratios.append(Fraction((low + high) / 2).limit_denominator(1000))
    return ratios


def node_gains(capacitors, shunts):
    """Gains from the input plate (alpha) and from the reference half of the last capacitor (gamma).

    capacitors holds C0..Cn and shunts the capacitance from each of the n floating nodes to a
    fixed potential, all in one unit.
    """
    capacitors = np.asarray(capacitors, dtype=float)
    nodes = len(capacitors) - 1
    shunts = np.broadcast_to(np.asarray(shunts, dtype=float), (nodes,))
    if nodes < 1 or np.any(capacitors <= 0) or np.any(shunts < 0):
        raise ValueError("ladder needs positive capacitors and non-negative shunts")
    matrix = np.zeros((nodes, nodes))
    for j in range(nodes):
        matrix[j, j] = capacitors[j] + capacitors[j + 1] + shunts[j]
        if j > 0:
            matrix[j, j - 1] = -capacitors[j]
        if j < nodes - 1:
            matrix[j, j + 1] = -capacitors[j + 1]
    drive_input = np.zeros(nodes)
    drive_input[0] = capacitors[0]
    drive_reference = np.zeros(nodes)
    drive_reference[-1] = capacitors[-1] / 2
    return np.linalg.solve(matrix, drive_input), np.linalg.solve(matrix, drive_reference)


def thresholds(capacitors, shunts, reference=REFERENCE):
    """Positive thresholds at the ladder input, node 0 first, for a reference step of `reference`."""
    alpha, gamma = node_gains(capacitors, shunts)
    return reference * gamma / alpha


def ideal_input_thresholds(levels_per_side=4, full_scale=FULL_SCALE):
    """The eight input-referred thresholds, lowest first."""
    n = levels_per_side
    positive = [full_scale * (2 * j + 1) / (2 * n) for j in range(n)]
    return np.array([-value for value in reversed(positive)] + positive)


def input_thresholds(capacitors, shunts_positive, shunts_negative=None, reference=REFERENCE, ku=KU):
    """The eight thresholds referred to the modulator input, lowest first (D0 to D7)."""
    if shunts_negative is None:
        shunts_negative = shunts_positive
    positive = thresholds(capacitors, shunts_positive, reference) / ku
    negative = thresholds(capacitors, shunts_negative, reference) / ku
    return np.concatenate([-negative[::-1], positive])


def solve_ratios(shunts, levels_per_side=4, full_scale=FULL_SCALE, reference=REFERENCE, ku=KU):
    """C1..Cn over C0 that put every threshold on its ideal value with the given shunts (in units of C0)."""
    n = levels_per_side
    target = ideal_input_thresholds(n, full_scale)[n:] * ku
    ratios = np.array([float(ratio) for ratio in exact_ratios(n)])
    for _ in range(50):
        error = thresholds(np.concatenate([[1.0], ratios]), shunts, reference) - target
        if np.max(np.abs(error)) < 1e-12:
            return ratios
        jacobian = np.zeros((n, n))
        for k in range(n):
            step = np.zeros(n)
            step[k] = 1e-7
            jacobian[:, k] = (thresholds(np.concatenate([[1.0], ratios + step]), shunts, reference) - target - error) / 1e-7
        ratios = ratios - np.linalg.solve(jacobian, error)
        if np.any(ratios <= 0):
            raise ValueError("no positive ratios for these shunts")
    raise ValueError("ratios did not converge")


def worst_error(grid, shunts, scales):
    """Largest input-referred threshold error of a grid over the shunts scaled by each factor."""
    grid = np.asarray(grid, dtype=float)
    ideal = ideal_input_thresholds(len(grid) - 1)
    worst = 0.0
    for scale in scales:
        errors = input_thresholds(grid, np.asarray(shunts) * scale * grid[0]) - ideal
        worst = max(worst, float(np.max(np.abs(errors))))
    return worst


def best_grid(c0_units, shunts, scales, spread=2):
    """Integer grid (C0, C1..Cn, with an even Cn) around the solved ratios, least worst error over the scales."""
    ratios = solve_ratios(shunts)
    centre = np.rint(ratios * c0_units).astype(int)
    best = None
    steps = range(-spread, spread + 1)
    for offsets in np.array(np.meshgrid(*[steps] * len(centre))).T.reshape(-1, len(centre)):
        grid = centre + offsets
        if grid[-1] % 2 or np.any(grid < 2):
            continue
        candidate = (worst_error(np.concatenate([[c0_units], grid]), shunts, scales), tuple(int(item) for item in grid))
        if best is None or candidate < best:
            best = candidate
    return (c0_units,) + best[1], best[0]
