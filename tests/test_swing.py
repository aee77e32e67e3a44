import numpy as np
import pytest

from texladq import swing

LEVELS = np.linspace(-0.6, 0.6, 121)
GATE = np.linspace(0.3, 0.6, 61)
STEP = 1e-4


def sweep(gm=1e-3, g0=3e-6, g2=0.0, g3=6e-5, fold=0.0):
    """Synthetic OTA: the balanced gate moves with the level, and so do the currents."""
    levels = LEVELS[:, None]
    balance = 0.45 + 0.05 * levels ** 2
    common = 2e-4 * (GATE[None, :] - balance)
    leak = -(g0 * levels + g2 * levels ** 2 + g3 * levels ** 3) + 1e-6 * (GATE[None, :] - balance)
    transconductance = gm * (1 - fold * levels ** 2)
    return common, leak + 0 * GATE[None, :], leak + transconductance * STEP


def expected(level, gm=1e-3, g0=3e-6, g2=0.0, g3=6e-5, fold=0.0):
    return gm * (1 - fold * level ** 2) / (g0 + 2 * g2 * level + 3 * g3 * level ** 2)


def test_known_gain_at_zero_and_at_the_swing_end():
    gains = swing.gain_curve(LEVELS, GATE, *sweep(), STEP)
    assert swing.at_level(LEVELS, gains, 0.0) == pytest.approx(expected(0.0), rel=2e-3)
    assert swing.at_level(LEVELS, gains, 0.3) == pytest.approx(expected(0.3), rel=5e-3)


def test_doubled_transconductance_doubles_the_gain():
    single = swing.gain_curve(LEVELS, GATE, *sweep(gm=1e-3), STEP)
    double = swing.gain_curve(LEVELS, GATE, *sweep(gm=2e-3), STEP)
    assert np.allclose(double / single, 2.0, rtol=1e-6)


def test_limits_follow_an_asymmetric_curve_in_either_direction():
    forward = swing.gain_curve(LEVELS, GATE, *sweep(g2=4e-6), STEP)
    backward = swing.gain_curve(LEVELS, GATE, *sweep(g2=-4e-6), STEP)
    upper, lower = swing.swing_limits(LEVELS, forward)
    mirrored_upper, mirrored_lower = swing.swing_limits(LEVELS, backward)
    assert upper < -lower
    assert mirrored_upper == pytest.approx(-lower, abs=2e-3)
    assert mirrored_lower == pytest.approx(-upper, abs=2e-3)
    # analytic limit on the positive side: 3 g3 x^2 + 2 g2 x + g0 = 2 g0 (6 dB)
    root = (-2 * 4e-6 + np.sqrt((2 * 4e-6) ** 2 + 4 * 3 * 6e-5 * 3e-6 * (10 ** 0.3 - 1))) / (2 * 3 * 6e-5)
    assert upper == pytest.approx(root, abs=3e-3)


def test_garbled_truncated_or_unbalanced_sweeps_fail():
    common, differential, stepped = sweep()
    garbled = differential.copy()
    garbled[40, 10] = np.nan
    with pytest.raises(ValueError):
        swing.gain_curve(LEVELS, GATE, common, garbled, stepped, STEP)
    with pytest.raises(ValueError):
        swing.gain_curve(LEVELS, GATE, common[:-1], differential[:-1], stepped[:-1], STEP)
    with pytest.raises(ValueError):
        swing.gain_curve(LEVELS, GATE, common + 1.0, differential, stepped, STEP)
    with pytest.raises(ValueError):
        swing.gain_curve(LEVELS, GATE, common, differential, stepped, 0.0)
    flat = np.full(len(LEVELS), 100.0)
    with pytest.raises(ValueError):
        swing.swing_limits(LEVELS, flat)
    with pytest.raises(ValueError):
        swing.at_level(LEVELS, flat, 0.7)
