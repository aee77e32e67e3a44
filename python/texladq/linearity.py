"""Charge-transfer polynomial of a reset-every-cycle integrator, and the harmonics it gives."""

import numpy as np

TERMS = ("offset", "input", "input2", "input3", "dac", "previous", "input_previous")
MINIMUM_LEVELS = 5


def _basis(inputs, dac, previous):
    return np.column_stack([np.ones_like(inputs), inputs, inputs ** 2, inputs ** 3, dac, previous,
                            inputs * previous])


def fit(inputs, dac, previous, transferred):
    """Least-squares coefficients (by name in TERMS) and the residue left in volts.

    Each cycle's transferred value is modelled as a cubic in its input, linear in its own DAC level
    and the previous DAC level (where the bottom plates start), plus a cross term of input and
    previous level.
    """
    columns = [np.asarray(vector, dtype=float) for vector in (inputs, dac, previous, transferred)]
    length = len(columns[0])
    if any(vector.ndim != 1 or len(vector) != length for vector in columns):
        raise ValueError("inputs, DAC levels, previous levels and transferred values must match")
    if not all(np.all(np.isfinite(vector)) for vector in columns):
        raise ValueError("non-finite value in the record")
    inputs, dac, previous, transferred = columns
    if len(np.unique(np.round(inputs, 9))) < MINIMUM_LEVELS:
        raise ValueError(f"fewer than {MINIMUM_LEVELS} input levels")
    if length < 3 * len(TERMS):
        raise ValueError(f"{length} cycles are too few for {len(TERMS)} terms")
    basis = _basis(inputs, dac, previous)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, transferred, rcond=None)
    if rank < len(TERMS):
        raise ValueError("input levels and codes do not separate the terms")
    residue = transferred - basis @ coefficients
    return dict(zip(TERMS, (float(value) for value in coefficients))), residue


def harmonics_dbc(coefficients, amplitude):
    """HD2 and HD3 of a sine of this peak amplitude through the fitted transfer.

    The previous DAC level follows the input at signal frequencies, so the cross term adds to the
    square term. The carrier is the input gain.
    """
    gain = coefficients["input"]
    if amplitude <= 0 or gain == 0:
        raise ValueError("amplitude and input gain must be non-zero")
    square = coefficients["input2"] + coefficients["input_previous"]
    cube = coefficients["input3"]
    second = abs(square) * amplitude / 2 / abs(gain)
    third = abs(cube) * amplitude ** 2 / 4 / abs(gain)
    floor = 1e-12
    return 20 * np.log10(max(second, floor)), 20 * np.log10(max(third, floor))
