from fractions import Fraction

import numpy as np
import pytest

from conftest import CASES
from texladq import ladder, latchdelay, thresholds

MEASURED_PIN = [-0.270, -0.190, -0.110, -0.035, 0.040, 0.115, 0.185, 0.260]
MEASURED_ERRORS_MV = [-15.0, -5.0, 5.0, 5.0, 5.0, 5.0, -5.0, -5.0]


# error bookkeeping

def test_input_errors_are_referred_by_ku():
    errors = thresholds.input_errors(MEASURED_PIN)
    assert np.allclose(np.array(errors) * 1e3, MEASURED_ERRORS_MV, atol=1e-9)
    assert thresholds.worst_error(errors) == pytest.approx(0.015, abs=1e-12)


def test_ideal_pins_give_no_error():
    pins = thresholds.ideal_pin_thresholds()
    assert pins[0] == pytest.approx(-0.2625) and pins[7] == pytest.approx(0.2625)
    assert thresholds.worst_error(thresholds.input_errors(pins)) < 1e-12


def test_swapped_sign_is_caught():
    swapped = [-value for value in MEASURED_PIN]
    assert thresholds.worst_error(thresholds.input_errors(swapped)) > 1.0


def test_worst_error_ignores_order():
    errors = [0.004, -0.031, 0.012, 0.030]
    assert thresholds.worst_error(errors) == pytest.approx(0.031)
    assert thresholds.worst_error(errors[::-1]) == pytest.approx(0.031)
    assert thresholds.worst_error([0.030, 0.004, 0.012, -0.031]) == pytest.approx(0.031)


@pytest.mark.parametrize("bad", [MEASURED_PIN[:7], MEASURED_PIN + [0.3], MEASURED_PIN[:7] + [float("nan")]])
def test_incomplete_threshold_list_fails(bad):
    with pytest.raises(ValueError):
        thresholds.input_errors(bad)


def test_empty_error_list_fails():
    with pytest.raises(ValueError):
        thresholds.worst_error([])


# bisection

def test_bisection_finds_known_thresholds():
    truth = [ideal + error * 0.5e-3 for ideal, error in zip(thresholds.ideal_pin_thresholds(), MEASURED_ERRORS_MV)]
    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), 0.0375)
    for _ in range(12):
        search.update([guess > edge for guess, edge in zip(search.guesses(), truth)])
    assert search.resolution() == pytest.approx(0.075 / 4096)
    assert np.allclose(search.estimates(), truth, atol=search.resolution())


def test_threshold_outside_bracket_fails():
    truth = thresholds.ideal_pin_thresholds()
    truth[5] += 0.05
    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), 0.0375)
    for _ in range(8):
        search.update([guess > edge for guess, edge in zip(search.guesses(), truth)])
    with pytest.raises(ValueError, match="threshold 5"):
        search.estimates()


def test_wrong_decision_count_fails():
    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), 0.0375)
    with pytest.raises(ValueError):
        search.update([True] * 7)


# decisions from a raw file

def test_decisions_read_at_sample_times():
    rows = thresholds.read_decisions(CASES / "decisions.raw", [10e-9, 30e-9, 50e-9], 1.2)
    assert rows[0] == [True, True, True, False, False, False, False, False]
    assert rows[1] == [True] * 8
    assert rows[2] == [False] * 8


def test_one_latch_edge_per_window_passes():
    rows = thresholds.read_decisions(CASES / "decisions.raw", [10e-9, 30e-9], 1.2,
                                     latch_windows=[(0.0, 10e-9), (20e-9, 30e-9)])
    assert rows[0] == [True, True, True, False, False, False, False, False]


@pytest.mark.parametrize("window, count", [((40e-9, 50e-9), 2), ((60e-9, 70e-9), 0)])
def test_missing_or_extra_latch_edge_fails(window, count):
    with pytest.raises(ValueError, match=f"latch rises {count} times"):
        thresholds.read_decisions(CASES / "decisions.raw", [10e-9], 1.2, latch_windows=[(0.0, 10e-9), window])


def test_missing_latch_vector_fails():
    with pytest.raises(ValueError, match="v\\(clk\\)"):
        thresholds.read_decisions(CASES / "decisions.raw", [10e-9], 1.2, latch_windows=[(0.0, 10e-9)], latch="v(clk)")


def test_undecided_output_fails():
    with pytest.raises(ValueError, match="v\\(d3\\)"):
        thresholds.read_decisions(CASES / "decisions.raw", [65e-9], 1.2)


def test_sample_outside_record_fails():
    with pytest.raises(ValueError, match="outside"):
        thresholds.read_decisions(CASES / "decisions.raw", [80e-9], 1.2)


def test_missing_vector_fails():
    names = [f"v(d{k})" for k in range(9)]
    with pytest.raises(ValueError, match="v\\(d8\\)"):
        thresholds.read_decisions(CASES / "decisions.raw", [10e-9], 1.2, names)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        thresholds.read_decisions(tmp_path / "absent.raw", [10e-9], 1.2)


def test_truncated_file_fails(tmp_path):
    blob = (CASES / "decisions.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-200])
    with pytest.raises(ValueError, match="truncated"):
        thresholds.read_decisions(cut, [10e-9], 1.2)


def test_garbled_file_fails(tmp_path):
    blob = (CASES / "decisions.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Variables:", b"No Variablez ", 1))
    with pytest.raises(ValueError):
        thresholds.read_decisions(bad, [10e-9], 1.2)


def test_pwl_holds_each_value():
    text = thresholds.pwl([0.0, 10e-9], [0.1, 0.2], 1e-10)
    assert text == "pwl(0 0.100000 1.000000e-08 0.100000 1.010000e-08 0.200000)"


# ladder

def test_exact_ratios_match_the_closed_form():
    assert ladder.exact_ratios(4) == [Fraction(11, 16), Fraction(143, 144), Fraction(65, 48), Fraction(5, 24)]


def test_exact_ladder_has_exact_thresholds():
    capacitors = [1.0] + [float(ratio) for ratio in ladder.exact_ratios(4)]
    values = ladder.input_thresholds(capacitors, 0.0)
    assert np.allclose(values, ladder.ideal_input_thresholds(), atol=1e-9)
    assert values[0] == pytest.approx(-0.525) and values[7] == pytest.approx(0.525)


def test_twenty_unit_grid_and_shunt_move_the_outer_threshold():
    grid = [20, 14, 20, 27, 4]
    bare = ladder.input_thresholds(grid, 0.0)
    assert bare[7] - 0.525 == pytest.approx(-0.0247, abs=0.0005)
    loaded = ladder.input_thresholds(grid, 0.01 * 20)
    assert loaded[7] - bare[7] == pytest.approx(0.012, abs=0.002)


def test_ladder_rejects_negative_shunt():
    with pytest.raises(ValueError):
        ladder.node_gains([20, 14, 20, 27, 4], -1.0)


# comparator delay

def _record(delays, rising):
    times = np.linspace(0, 100e-9, 100001)
    latch = np.zeros_like(times)
    output = np.zeros_like(times) if rising[0] else np.full_like(times, 1.2)
    edges = [20e-9, 60e-9]
    for edge, delay, up in zip(edges, delays, rising):
        latch[(times >= edge) & (times < edge + 5e-9)] = 1.2
        output[times >= edge + delay] = 1.2 if up else 0.0
    return times, latch, output


def test_delays_in_both_directions():
    times, latch, output = _record([0.7e-9, 1.3e-9], [True, False])
    delays = latchdelay.decision_delays(times, latch, output, 1.2, [(19.9e-9, True), (59.9e-9, False)])
    assert delays[0] == pytest.approx(0.7e-9, abs=2e-12)
    assert delays[1] == pytest.approx(1.3e-9, abs=2e-12)
    swapped = latchdelay.decision_delays(*_record([1.3e-9, 0.7e-9], [True, False]), 1.2,
                                         [(19.9e-9, True), (59.9e-9, False)])
    assert max(delays) == pytest.approx(max(swapped), abs=2e-12)


def test_wrong_way_or_missing_decision_fails():
    times, latch, output = _record([0.7e-9, 1.3e-9], [True, False])
    with pytest.raises(ValueError, match="wrong way"):
        latchdelay.decision_delays(times, latch, output, 1.2, [(19.9e-9, False)])
    with pytest.raises(ValueError, match="latch edge"):
        latchdelay.decision_delays(times, latch, output, 1.2, [(40e-9, True)])
    flat = np.zeros_like(times)
    with pytest.raises(ValueError, match="crosses 0 times"):
        latchdelay.decision_delays(times, latch, flat, 1.2, [(19.9e-9, True)])


def test_average_power_of_a_known_current():
    times = np.linspace(0, 10e-9, 101)
    current = np.full_like(times, -2e-6)
    assert latchdelay.average_power(times, 1.2, current, 1e-9, 9e-9) == pytest.approx(2.4e-6)
    with pytest.raises(ValueError):
        latchdelay.average_power(times, 1.2, current, 1e-9, 20e-9)
