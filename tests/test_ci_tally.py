import pathlib
import sys

import pytest

from conftest import CASES

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import ci_tally  # noqa: E402

LOG = (CASES / "ci_tally" / "ngspice-cpu.log").read_text()


def test_sums_by_configuration_and_bench():
    table = ci_tally.tally(ci_tally.parse(LOG))
    assert table[("texladq", "dc_transfer")] == [2, 1, pytest.approx(900.5), pytest.approx(900.1), 1, pytest.approx(1300.1)]
    assert table[("texladq", "ota1_psrr")] == [1, 1, pytest.approx(121.0), pytest.approx(125.0), 0, pytest.approx(125.0)]
    assert table[("quantizer_core", "thresholds")][2] == pytest.approx(60.0)


def test_longest_run_is_picked_in_either_order():
    lines = LOG.splitlines()
    for order in (lines, lines[::-1]):
        table = ci_tally.tally(ci_tally.parse("\n".join(order)))
        assert table[("texladq", "dc_transfer")][3] == pytest.approx(900.1)


def test_table_total():
    text = ci_tally.markdown(ci_tally.tally(ci_tally.parse(LOG)))
    assert text.splitlines()[-1] == "| all | | 4 | 1 | | 18.0 | | |"
    assert text.splitlines()[2].startswith("| texladq | dc_transfer | 2 | 1 | 1 | 15.0 |")


@pytest.mark.parametrize("text", ["", "600.00 0.50 900.10 /ci/build/signoff/texladq/spec/dc_transfer/tt",
                                  "6o0 0.5 900 1000 /ci/build/signoff/texladq/spec/dc_transfer/tt",
                                  "Command exited with non-zero status 1"])
def test_empty_truncated_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        ci_tally.parse(text)


def test_folder_outside_signoff_fails():
    with pytest.raises(ValueError):
        ci_tally.tally(ci_tally.parse("1 0 1 0 /tmp/elsewhere"))


def test_build_runs_are_their_own_group():
    table = ci_tally.tally(ci_tally.parse("2 1 4 0 /ci/build/dwa"))
    assert table == {("build", "dwa"): [1, 1, 3.0, 4.0, 0, 4.0]}


def test_test_runs_are_their_own_group():
    table = ci_tally.tally(ci_tally.parse("1 0 1 0 /tmp/pytest-of-root/pytest-7/test_a0\n1 0 2 5 /tmp/pytest-of-root/pytest-7/test_b0"))
    assert table == {("pytest", "tests"): [2, 2, 2.0, 2.0, 0, 2.0]}


def test_most_at_once():
    # p51 runs 1000 to 1900.1; the psrr run and the core run start inside it; m45 starts as p51 ends
    assert ci_tally.most_at_once(ci_tally.parse(LOG)) == 3


def test_most_at_once_in_either_order():
    runs = ci_tally.parse("1 0 10 0 /ci/build/a\n1 0 10 5 /ci/build/b\n1 0 2 20 /ci/build/c\n1 0 4 21 /ci/build/d")
    for order in (runs, runs[::-1]):
        assert ci_tally.most_at_once(order) == 2


def test_touching_runs_do_not_overlap():
    assert ci_tally.most_at_once(ci_tally.parse("1 0 10 0 /ci/build/a\n1 0 10 10 /ci/build/b")) == 1


def test_bench_run_spans_its_runs_in_either_order():
    text = "1 0 10 100 /ci/build/signoff/texladq/spec/dc_transfer/tt/m99\n1 0 20 110 /ci/build/signoff/texladq/spec/dc_transfer/tt/m45\n" \
           "1 0 5 0 /ci/build/signoff/texladq/spec/dc_transfer/ss_cold/m99"
    for order in (text.splitlines(), text.splitlines()[::-1]):
        table = ci_tally.tally(ci_tally.parse("\n".join(order)))
        assert table[("texladq", "dc_transfer")][5] == pytest.approx(30.0)
