import numpy as np
import pytest

from texladq import linearity

LEVELS = np.linspace(-0.55, 0.55, 11)
AMPLITUDE = 0.6 * 10 ** (-3 / 20)


def record(square=2e-4, cube=-8e-4, cross=0.0, offset=1e-3, gain=0.998, dac_gain=-1.001, seed=3):
    generator = np.random.default_rng(seed)
    inputs = generator.permutation(np.repeat(LEVELS, 4))
    dac = (np.clip(np.round(inputs / 0.15) + 4, 0, 8) / 4 - 1) * 0.6
    previous = np.concatenate([[0.0], dac[:-1]])
    transferred = (offset + gain * inputs + square * inputs ** 2 + cube * inputs ** 3 + dac_gain * dac
                   + 3e-4 * previous + cross * inputs * previous)
    return inputs, dac, previous, transferred


def test_known_polynomial_is_recovered_with_its_signs():
    coefficients, residue = linearity.fit(*record())
    assert coefficients["input"] == pytest.approx(0.998, rel=1e-9)
    assert coefficients["input2"] == pytest.approx(2e-4, rel=1e-6)
    assert coefficients["input3"] == pytest.approx(-8e-4, rel=1e-6)
    assert coefficients["dac"] == pytest.approx(-1.001, rel=1e-9)
    assert coefficients["previous"] == pytest.approx(3e-4, rel=1e-6)
    assert np.max(np.abs(residue)) < 1e-12


def test_harmonics_of_a_known_cubic():
    coefficients, _ = linearity.fit(*record(square=2e-4, cube=-8e-4))
    second, third = linearity.harmonics_dbc(coefficients, AMPLITUDE)
    assert second == pytest.approx(20 * np.log10(2e-4 * AMPLITUDE / 2 / 0.998), abs=1e-4)
    assert third == pytest.approx(20 * np.log10(8e-4 * AMPLITUDE ** 2 / 4 / 0.998), abs=1e-4)


def test_doubled_cube_reads_six_db_higher():
    single, _ = linearity.fit(*record(cube=-8e-4))
    double, _ = linearity.fit(*record(cube=-16e-4))
    difference = linearity.harmonics_dbc(double, AMPLITUDE)[1] - linearity.harmonics_dbc(single, AMPLITUDE)[1]
    assert difference == pytest.approx(6.0206, abs=1e-3)


def test_cross_term_adds_to_the_square_term_in_either_sign():
    plain, _ = linearity.fit(*record(square=2e-4, cross=0.0))
    added, _ = linearity.fit(*record(square=2e-4, cross=2e-4))
    cancelled, _ = linearity.fit(*record(square=2e-4, cross=-2e-4))
    assert added["input_previous"] == pytest.approx(2e-4, rel=1e-6)
    assert cancelled["input_previous"] == pytest.approx(-2e-4, rel=1e-6)
    base = linearity.harmonics_dbc(plain, AMPLITUDE)[0]
    assert linearity.harmonics_dbc(added, AMPLITUDE)[0] == pytest.approx(base + 6.0206, abs=1e-3)
    assert linearity.harmonics_dbc(cancelled, AMPLITUDE)[0] < base - 40


def test_garbled_truncated_or_degenerate_records_fail():
    inputs, dac, previous, transferred = record()
    garbled = transferred.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        linearity.fit(inputs, dac, previous, garbled)
    with pytest.raises(ValueError):
        linearity.fit(inputs, dac, previous, transferred[:-1])
    with pytest.raises(ValueError):
        linearity.fit(inputs[:12], dac[:12], previous[:12], transferred[:12])
    flat = np.full_like(inputs, 0.11)
    with pytest.raises(ValueError):
        linearity.fit(flat, dac, previous, transferred)
    with pytest.raises(ValueError):
        linearity.harmonics_dbc({"input": 0.0, "input2": 0.0, "input3": 0.0, "input_previous": 0.0}, AMPLITUDE)
