"""Capacitive ladder of the quantizer: exact ratios, node gains and thresholds with shunt capacitance.

Each chain is Vin, C0, node 0, C1, ..., node n-1, Cn, with Cn split in equal halves, one
stepped by the reference and one held. Thresholds are differential, at the ladder input.
"""

from fractions import Fraction

import numpy as np

from texladq import parasitics

KU = 0.5
REFERENCE = 0.6
FULL_SCALE = 0.6

# built grid in units (C0..C3, both halves of C4), solved for the drawn ladder's wiring and the
# preamplifiers' decision shunt (doc/notes/ladder_grid.md)
GRID = (56, 60, 108, 149, 14)

# decision shunt of each comparator's preamplifier at nodes 0..3, in units: the fit to the schematic
# thresholds run less the wire loads that schematic carried
COMPARATOR_SHUNTS = (5.80, 4.68, 4.24, 2.10)

# one shunt a node, as fractions of C0, that gives a lone chain of GRID the drawn pair's node gains
# (0.673, 0.461, 0.375, 0.334), for benches that only need those gains
GRID_SHUNTS = (0.1489, 0.1344, 0.1441, 0.0823)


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


def checked_chain(capacitors, shunts):
    """Capacitors C0..Cn and one shunt a floating node as arrays, or ValueError."""
    capacitors = np.asarray(capacitors, dtype=float)
    nodes = len(capacitors) - 1
    shunts = np.broadcast_to(np.asarray(shunts, dtype=float), (max(nodes, 0),))
    if nodes < 1 or not (np.all(np.isfinite(capacitors)) and np.all(np.isfinite(shunts))) \
            or np.any(capacitors <= 0) or np.any(shunts < 0):
        raise ValueError("ladder needs positive capacitors and non-negative shunts")
    return capacitors, shunts


def node_gains(capacitors, shunts):
    """Gains from the input plate (alpha) and from the reference half of the last capacitor (gamma).

    capacitors holds C0..Cn and shunts the capacitance from each of the n floating nodes to a
    fixed potential, all in one unit.
    """
    capacitors, shunts = checked_chain(capacitors, shunts)
    nodes = len(capacitors) - 1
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


TERMINALS = ("plate_s", "plate_q", "reference", "fixed")


def pair_gains(capacitors, shunts, wiring):
    """Gains of node j of the stepping chain less node j of the quiet chain, from the differential input
    and from the reference step.

    capacitors holds C0..Cn and shunts the capacitance from each node of either chain to a fixed
    potential, in one unit. wiring maps pairs of terminals to capacitance in the same unit; a terminal
    is a node ("s", j) or ("q", j), or one of TERMINALS: the two input plates, which step by plus and
    minus half the input, the stepped reference and any fixed net.
    """
    capacitors, shunts = checked_chain(capacitors, shunts)
    nodes = len(capacitors) - 1
    index = {(chain, j): offset * nodes + j for offset, chain in enumerate("sq") for j in range(nodes)}
    matrix = np.zeros((2 * nodes, 2 * nodes))
    drive_input = np.zeros(2 * nodes)
    drive_reference = np.zeros(2 * nodes)

    def couple(first, second, farads):
        if not (np.isfinite(farads) and farads >= 0):
            raise ValueError(f"wiring between {first} and {second} is not a capacitance: {farads}")
        if first not in index:
            first, second = second, first
        if first not in index or (second not in index and second not in TERMINALS) or first == second:
            raise ValueError(f"wiring between {first} and {second} joins no node of the ladder")
        row = index[first]
        matrix[row, row] += farads
        if second in index:
            matrix[index[second], index[second]] += farads
            matrix[row, index[second]] -= farads
            matrix[index[second], row] -= farads
        elif second == "plate_s":
            drive_input[row] += farads / 2
        elif second == "plate_q":
            drive_input[row] -= farads / 2
        elif second == "reference":
            drive_reference[row] += farads

    # the ladders, the reference half of the last capacitor on the stepping chain alone
    for chain, plate in (("s", "plate_s"), ("q", "plate_q")):
        couple((chain, 0), plate, capacitors[0])
        for j in range(1, nodes):
            couple((chain, j - 1), (chain, j), capacitors[j])
        couple((chain, nodes - 1), "reference" if chain == "s" else "fixed", capacitors[-1] / 2)
        couple((chain, nodes - 1), "fixed", capacitors[-1] / 2)
        for j in range(nodes):
            couple((chain, j), "fixed", shunts[j])
    for (first, second), farads in (wiring or {}).items():
        couple(first, second, float(farads))

    alpha = np.linalg.solve(matrix, drive_input)
    gamma = np.linalg.solve(matrix, drive_reference)
    return alpha[:nodes] - alpha[nodes:], gamma[:nodes] - gamma[nodes:]


def thresholds(capacitors, shunts, reference=REFERENCE, wiring=None):
    """Positive thresholds at the ladder input, node 0 first, for a reference step of `reference`."""
    if wiring:
        alpha, gamma = pair_gains(capacitors, shunts, wiring)
    else:
        alpha, gamma = node_gains(capacitors, shunts)
    return reference * gamma / alpha


def scaled_wiring(wiring, factor):
    """The same wiring in another unit."""
    return {pair: farads * factor for pair, farads in (wiring or {}).items()}


def mean_wiring(first, second):
    """Wiring of a pair averaged with that of its mirror."""
    return {pair: ((first or {}).get(pair, 0.0) + (second or {}).get(pair, 0.0)) / 2
            for pair in set(first or {}) | set(second or {})}


def ideal_input_thresholds(levels_per_side=4, full_scale=FULL_SCALE):
    """The eight input-referred thresholds, lowest first."""
    n = levels_per_side
    positive = [full_scale * (2 * j + 1) / (2 * n) for j in range(n)]
    return np.array([-value for value in reversed(positive)] + positive)


def input_thresholds(capacitors, shunts_positive, shunts_negative=None, reference=REFERENCE, ku=KU,
                     wiring=(None, None)):
    """The eight thresholds referred to the modulator input, lowest first (D0 to D7).

    wiring holds that of the positive pair and that of the negative pair, each in its own frame.
    """
    if shunts_negative is None:
        shunts_negative = shunts_positive
    positive = thresholds(capacitors, shunts_positive, reference, wiring[0]) / ku
    negative = thresholds(capacitors, shunts_negative, reference, wiring[1]) / ku
    return np.concatenate([-negative[::-1], positive])


def solve_ratios(shunts, levels_per_side=4, full_scale=FULL_SCALE, reference=REFERENCE, ku=KU, wiring=None,
                 last=None):
    """C1..Cn over C0 that put every threshold on its ideal value with the given shunts and wiring (in units of C0).

    With last, Cn/C0 is held there and C1..Cn-1 are fitted in the least-squares sense.
    """
    n = levels_per_side
    target = ideal_input_thresholds(n, full_scale)[n:] * ku
    ratios = np.array([float(ratio) for ratio in exact_ratios(n)])
    free = n if last is None else n - 1
    if last is not None:
        ratios[-1] = last
    for _ in range(50):
        error = thresholds(np.concatenate([[1.0], ratios]), shunts, reference, wiring) - target
        jacobian = np.zeros((n, free))
        for k in range(free):
            step = np.zeros(n)
            step[k] = 1e-7
            shifted = thresholds(np.concatenate([[1.0], ratios + step]), shunts, reference, wiring)
            jacobian[:, k] = (shifted - target - error) / 1e-7
        change = np.linalg.lstsq(jacobian, error, rcond=None)[0]
        ratios[:free] -= change
        if np.any(ratios <= 0):
            raise ValueError("no positive ratios for these shunts")
        if np.max(np.abs(change)) < 1e-8:
            return ratios
    raise ValueError("ratios did not converge")


def worst_error(grid, shunts, scales, wiring=(None, None)):
    """Largest input-referred threshold error of a grid over the shunts scaled by each factor.

    shunts are fractions of C0 and the wiring of each pair is in units of the grid.
    """
    grid = np.asarray(grid, dtype=float)
    ideal = ideal_input_thresholds(len(grid) - 1)
    worst = 0.0
    for scale in scales:
        errors = input_thresholds(grid, np.asarray(shunts) * scale * grid[0], wiring=wiring) - ideal
        worst = max(worst, float(np.max(np.abs(errors))))
    return worst


def best_grid(c0_units, shunts, scales, spread=2, wiring=(None, None)):
    """Integer grid (C0, C1..Cn, with an even Cn) around the solved ratios, least worst error over the scales.

    Cn takes the two even counts around its solved value, and C1..Cn-1 are searched around their fit
    to each, because one unit of Cn moves the outer threshold by several mV.
    """
    per_c0 = scaled_wiring(mean_wiring(*wiring), 1 / c0_units)
    solved = solve_ratios(shunts, wiring=per_c0)[-1] * c0_units
    best = None
    steps = range(-spread, spread + 1)
    for last in sorted({2 * int(np.floor(solved / 2)), 2 * int(np.ceil(solved / 2))}):
        if last < 2:
            continue
        centre = np.rint(solve_ratios(shunts, wiring=per_c0, last=last / c0_units)[:-1] * c0_units).astype(int)
        for offsets in np.array(np.meshgrid(*[steps] * len(centre))).T.reshape(-1, len(centre)):
            grid = np.concatenate([centre + offsets, [last]])
            if np.any(grid < 2):
                continue
            worst = worst_error(np.concatenate([[c0_units], grid]), shunts, scales, wiring)
            candidate = (worst, tuple(int(item) for item in grid))
            if best is None or candidate < best:
                best = candidate
    return (c0_units,) + best[1], best[0]


def drawn_wiring(text, unit=11e-15):
    """Wiring of the positive and the negative pair of an extracted qladder, in units."""
    pairs = parasitics.couplings(text, "qladder")
    positive = parasitics.pair_wiring(pairs, "TPP", "TPN", "BP", "BN", "RTP")
    negative = parasitics.pair_wiring(pairs, "TNN", "TNP", "BN", "BP", "RTN")
    return scaled_wiring(positive, 1 / unit), scaled_wiring(negative, 1 / unit)


def main(path, scales=(0.9, 1.0, 1.1)):
    with open(path) as handle:
        wiring = drawn_wiring(handle.read())
    grid = np.asarray(GRID, dtype=float)
    shunts = np.asarray(COMPARATOR_SHUNTS) / grid[0]
    errors = input_thresholds(grid, shunts * grid[0], wiring=wiring) - ideal_input_thresholds()
    alpha, _ = pair_gains(grid, shunts * grid[0], mean_wiring(*wiring))
    print("grid " + ", ".join(str(count) for count in GRID))
    print("errors_mv " + " ".join(f"{error * 1e3:.2f}" for error in errors))
    print("node_gains " + " ".join(f"{gain:.3f}" for gain in alpha))
    print(f"worst_mv {worst_error(grid, shunts, scales, wiring) * 1e3:.2f} over shunt scales {scales}")
    best, worst = best_grid(int(grid[0]), shunts, scales, wiring=wiring)
    print("best " + ", ".join(str(count) for count in best) + f" at {worst * 1e3:.2f} mV")


if __name__ == "__main__":
    import sys

    main(sys.argv[1])
