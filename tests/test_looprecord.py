import numpy as np
import pytest

from texladq import looprecord
from texladq.rawfile import Plot

SUPPLY = 1.2


def synthetic_plot(codes, inputs, first_rise=300e-9):
    """Clocked record whose D lines hold each code from the latch edge to the next one."""
    plot = Plot("Transient Analysis", "real")
    times = np.arange(0, first_rise + (len(codes) + 1) * looprecord.PERIOD, 0.5e-9)
    plot["time"] = times
    cycle = np.floor((times - first_rise) / looprecord.PERIOD - 0.5).astype(int)
    cycle = np.clip(cycle, 0, len(codes) - 1)
    current = np.asarray(codes)[cycle]
    for bit in range(8):
        plot[f"v(d{bit})"] = np.where(current > bit, SUPPLY, 0.0)
    held = np.clip(np.floor((times - first_rise) / looprecord.PERIOD).astype(int), 0, len(inputs) - 1)
    differential = np.asarray(inputs)[held]
    plot["v(inp)"] = 0.6 + differential / 2
    plot["v(inn)"] = 0.6 - differential / 2
    return plot


def test_codes_and_inputs_read_back():
    codes = [4, 5, 3, 8, 0, 6]
    inputs = [0.0, 0.15, -0.15, 0.6, -0.6, 0.3]
    plot = synthetic_plot(codes, inputs)
    cycles = np.arange(1, 5)
    assert np.allclose(looprecord.outputs(plot, 300e-9, cycles, SUPPLY), 0.6 * (np.array(codes[1:5]) / 4 - 1))
    assert np.allclose(looprecord.inputs(plot, 300e-9, cycles), inputs[1:5], atol=1e-3)


def test_missing_bit_fails():
    plot = synthetic_plot([4, 4, 4], [0, 0, 0])
    del plot["v(d3)"]
    with pytest.raises(ValueError, match="v\\(d3\\)"):
        looprecord.outputs(plot, 300e-9, [1], SUPPLY)


def test_window_errors_sign_and_worst_in_either_order():
    output = np.array([0.15, 0.0, 0.15, 0.0, -0.3, -0.3])
    reference = np.full(6, 0.07)
    errors = looprecord.window_errors(output, reference, [0, 2, 4], 2)
    assert np.allclose(errors, [0.005, 0.005, -0.37])
    assert looprecord.worst(errors) == pytest.approx(-0.37)
    assert looprecord.worst(errors[::-1]) == pytest.approx(-0.37)
    assert looprecord.worst([0.004, -0.002]) == looprecord.worst([-0.002, 0.004]) == pytest.approx(0.004)
    with pytest.raises(ValueError):
        looprecord.window_errors(output, reference, [5], 2)
    with pytest.raises(ValueError):
        looprecord.worst([])


def test_inputs_held_within_tolerance():
    ideal = np.array([-0.46406250, 0.02343750])
    looprecord.check_inputs(ideal + 0.0009, ideal, 1e-3)
    with pytest.raises(ValueError, match="input 1"):
        looprecord.check_inputs(ideal + [0.0, 0.002], ideal, 1e-3)
    with pytest.raises(ValueError, match="input 0"):
        looprecord.check_inputs([np.nan, 0.0234375], ideal, 1e-3)
    with pytest.raises(ValueError):
        looprecord.check_inputs(ideal[:1], ideal, 1e-3)
