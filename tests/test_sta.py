import pytest

from conftest import CASES
from texladq.sta import data_arrival_ns

REPORT = (CASES / "sta_slow_path.txt").read_text()


def test_slow_path_arrival():
    assert data_arrival_ns(REPORT) == pytest.approx(0.6866, abs=1e-4)


def test_truncated_report_fails():
    cut = REPORT[: REPORT.index("data required time")]
    with pytest.raises(ValueError):
        data_arrival_ns(cut)


def test_garbled_arrival_fails():
    with pytest.raises(ValueError):
        data_arrival_ns(REPORT.replace("0.6866   data arrival", "0.68x6   data arrival", 1))


def test_unmatched_negation_fails():
    with pytest.raises(ValueError):
        data_arrival_ns(REPORT.replace("-0.6866   data arrival", "-0.3433   data arrival"))


def test_missing_report_fails():
    with pytest.raises(ValueError):
        data_arrival_ns("")
