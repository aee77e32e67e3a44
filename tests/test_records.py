import numpy as np
import pytest

from texladq import records


def test_ones_count_of_known_code():
    times = np.array([0.0, 1.0, 2.0])
    bits = {f"d{k}": np.array([0.0, 1.2 if k < 5 else 0.0, 1.2 if k < 2 else 0.0]) for k in range(8)}
    assert list(records.ones_count(times, bits, [1.0, 2.0], 1.2)) == [5, 2]


def test_undecided_bit_fails():
    times = np.array([0.0, 1.0])
    with pytest.raises(ValueError, match="undecided"):
        records.ones_count(times, {"d0": np.array([0.0, 0.6])}, [1.0], 1.2)


def test_instant_outside_record_fails():
    with pytest.raises(ValueError):
        records.sample([0.0, 1.0], [0.0, 1.0], [1.5])


def test_nan_bit_fails():
    times = np.array([0.0, 1.0, 2.0])
    bits = {f"d{k}": np.array([0.0, 1.2 if k < 5 else 0.0, 1.2]) for k in range(8)}
    bits["d2"] = np.array([0.0, np.nan, 1.2])
    with pytest.raises(ValueError, match="non-finite"):
        records.ones_count(times, bits, [1.0, 2.0], 1.2)
