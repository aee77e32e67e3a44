"""Cycle-by-cycle view of a whole-modulator transient: input at each sampling edge and the code decided there."""

import numpy as np

from . import records, sinc

PERIOD = 39.0625e-9
CODE_DELAY = 10e-9  # D is read this long after the sampling edge, well after the latch has decided
BITS = tuple(f"v(d{k})" for k in range(8))


def sampling_edges(first_rise, cycles):
    """Falling clock edges, where phase 1 ends and u is sampled, for the given cycle numbers."""
    return first_rise + (np.asarray(cycles) + 0.5) * PERIOD


def inputs(plot, first_rise, cycles):
    edges = sampling_edges(first_rise, cycles)
    return records.sample(plot["time"], plot["v(inp)"] - plot["v(inn)"], edges)


def outputs(plot, first_rise, cycles, supply):
    """DAC level in volts decided in each cycle."""
    plot.require(BITS)
    instants = sampling_edges(first_rise, cycles) + CODE_DELAY
    counts = records.ones_count(plot["time"], {name: plot[name] for name in BITS}, instants, supply)
    return sinc.thermometer_value(counts)


def window_errors(output, reference, starts, length):
    """Mean of output minus mean of reference over each window of the given length."""
    errors = []
    for start in starts:
        stop = start + length
        if start < 0 or stop > len(output):
            raise ValueError(f"window {start}..{stop} outside the record")
        errors.append(float(np.mean(output[start:stop]) - np.mean(reference[start:stop])))
    return np.array(errors)


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite value to pick from")
    return float(values[np.argmax(np.abs(values))])


def check_inputs(measured, ideal, tolerance):
    """Fails unless every measured input lies within tolerance of its ideal value."""
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if measured.shape != ideal.shape:
        raise ValueError(f"{measured.size} inputs measured, {ideal.size} expected")
    # written so that a NaN fails too
    held = np.abs(measured - ideal) <= tolerance
    if not np.all(held):
        first = int(np.argmin(held))
        raise ValueError(f"input {first} reads {measured[first]:.6f} V, not {ideal[first]:.6f} V")
