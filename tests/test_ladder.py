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


def test_pair_without_wiring_is_the_chain():
    capacitors, shunts = [56, 80, 160, 229, 16], [3.1, 4.7, 4.2, 2.1]
    alpha, gamma = ladder.node_gains(capacitors, shunts)
    pair_alpha, pair_gamma = ladder.pair_gains(capacitors, shunts, {})
    assert pair_alpha == pytest.approx(alpha, rel=1e-12)
    assert pair_gamma == pytest.approx(gamma, rel=1e-12)


def test_partner_coupling_moves_only_the_other_thresholds():
    # the chain of test_node_gains_of_a_known_chain gives 0.2 and 1.2; 0.5 from s0 to q0 adds 1 to the
    # difference mode at node 0, which gives gains (3/8, 1/8) and (1/8, 3/8): worked by hand
    assert ladder.thresholds([1.0, 1.0, 2.0], 0.0) == pytest.approx([0.2, 1.2])
    wiring = {(("s", 0), ("q", 0)): 0.5}
    assert ladder.thresholds([1.0, 1.0, 2.0], 0.0, wiring=wiring) == pytest.approx([0.2, 1.8])
    wiring = {(("s", 1), ("q", 1)): 0.5}
    assert ladder.thresholds([1.0, 1.0, 2.0], 0.0, wiring=wiring)[0] != pytest.approx(0.2)


def test_wiring_to_the_own_plate_adds_to_c0():
    wiring = {(("s", 0), "plate_s"): 0.25, (("q", 0), "plate_q"): 0.25}
    assert ladder.thresholds([1.0, 1.0, 2.0], [0.1, 0.2], wiring=wiring) == \
        pytest.approx(ladder.thresholds([1.25, 1.0, 2.0], [0.1, 0.2]), rel=1e-12)


def test_wiring_to_the_reference_adds_to_its_half():
    # half of the added 1 on either chain goes to the stepping reference, as the split C2 does
    wiring = {(("s", 1), "reference"): 0.5, (("s", 1), "fixed"): 0.5, (("q", 1), "fixed"): 1.0}
    assert ladder.thresholds([1.0, 1.0, 2.0], 0.0, wiring=wiring) == \
        pytest.approx(ladder.thresholds([1.0, 1.0, 3.0], 0.0), rel=1e-12)


def test_bad_wiring_fails():
    for wiring in ({(("s", 0), "plate_s"): -1.0}, {(("s", 0), "ground"): 1.0}, {("fixed", "plate_s"): 1.0},
                   {(("s", 0), ("s", 0)): 1.0}, {(("s", 5), "fixed"): 1.0}):
        with pytest.raises(ValueError):
            ladder.pair_gains([1.0, 1.0, 2.0], 0.0, wiring)


def test_held_last_ratio_is_kept_and_fits_the_rest():
    shunts = [0.06, 0.09, 0.08, 0.04]
    free = ladder.solve_ratios(shunts)
    held = ladder.solve_ratios(shunts, last=0.25)
    assert held[-1] == 0.25
    assert not np.allclose(held[:-1], free[:-1])
    # a held value at the free solution gives the free solution back
    assert ladder.solve_ratios(shunts, last=free[-1]) == pytest.approx(free, rel=1e-6)


def test_best_grid_for_wiring_beats_the_grid_without_it():
    wiring = {(("s", j), ("q", j)): 2.0 for j in range(4)}
    wiring.update({(("s", j), "fixed"): 3.0 for j in range(4)})
    wiring.update({(("q", j), "fixed"): 3.0 for j in range(4)})
    shunts = [0.05] * 4
    grid, worst = ladder.best_grid(60, shunts, [0.9, 1.0, 1.1], wiring=(wiring, wiring))
    plain, _ = ladder.best_grid(60, shunts, [0.9, 1.0, 1.1])
    assert grid[-1] % 2 == 0
    assert worst < ladder.worst_error(plain, shunts, [0.9, 1.0, 1.1], (wiring, wiring))
