import numpy as np
import pytest

from texladq import ladder


def test_exact_ratios_without_shunt():
    ratios = ladder.solve_ratios([0.0] * 4)
    assert ratios == pytest.approx([11 / 16, 143 / 144, 65 / 48, 5 / 24], rel=1e-9)
    grid = np.concatenate([[1.0], ratios])
    assert ladder.input_thresholds(grid, 0.0) == pytest.approx(ladder.ideal_input_thresholds(), abs=1e-12)


def test_solved_ratios_cancel_the_shunt():
    shunts = [0.06, 0.09, 0.08, 0.04]
    grid = np.concatenate([[1.0], ladder.solve_ratios(shunts)])
    assert ladder.input_thresholds(grid, shunts) == pytest.approx(ladder.ideal_input_thresholds(), abs=1e-12)
    # the exact ratios with this shunt put the outer thresholds outward
    exact = [1.0, 11 / 16, 143 / 144, 65 / 48, 5 / 24]
    outer = ladder.input_thresholds(exact, shunts)[-1] - ladder.ideal_input_thresholds()[-1]
    assert outer > 0.01


def test_node_gains_of_a_known_chain():
    # two nodes, no shunt, C2 split in two halves of 1: worked by hand
    alpha, gamma = ladder.node_gains([1.0, 1.0, 2.0], [0.0, 0.0])
    assert alpha == pytest.approx([0.6, 0.2])
    assert gamma == pytest.approx([0.2, 0.4])


def test_worst_error_picks_the_largest_scale_in_either_order():
    shunts = [0.06, 0.09, 0.08, 0.04]
    grid = [60, 53, 91, 125, 14]
    low = ladder.worst_error(grid, shunts, [0.8])
    high = ladder.worst_error(grid, shunts, [1.2])
    assert low != pytest.approx(high)
    assert ladder.worst_error(grid, shunts, [0.8, 1.2]) == pytest.approx(max(low, high))
    assert ladder.worst_error(grid, shunts, [1.2, 0.8]) == pytest.approx(max(low, high))


def test_best_grid_has_an_even_split_and_beats_the_exact_grid():
    shunts = [0.045] * 4
    grid, worst = ladder.best_grid(60, shunts, [0.9, 1.0, 1.1])
    assert grid[0] == 60 and grid[-1] % 2 == 0
    assert worst < ladder.worst_error([60, 41, 60, 81, 12], shunts, [0.9, 1.0, 1.1])
    assert worst < 0.01


def test_bad_ladders_fail():
    with pytest.raises(ValueError):
        ladder.node_gains([1.0, -1.0, 1.0], [0.0, 0.0])
    with pytest.raises(ValueError):
        ladder.node_gains([1.0, 1.0, 1.0], [0.0, -0.1])
    with pytest.raises(ValueError):
        ladder.node_gains([1.0, 1.0, float("nan")], [0.0, 0.0])
