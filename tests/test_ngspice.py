import numpy as np
import pytest

from texladq import ngspice, rawfile

RC = """rc step
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 10n
write {name}.raw v(b)
.endc
.end
"""


def test_parallel_runs_return_their_own_records(tmp_path):
    jobs = [(tmp_path / "fast", "fast", RC.format(name="fast")),
            (tmp_path / "slow", "slow", RC.format(name="slow").replace("1p", "2p"))]
    fast, slow = (rawfile.read(raw) for raw in ngspice.run_all(jobs))
    # 9 and 4.5 time constants after the 1 ns ramp
    assert fast["v(b)"][-1] == pytest.approx(1.0, abs=1e-3)
    assert slow["v(b)"][-1] == pytest.approx(1.0 - 2 * (1 - np.exp(-0.5)) * np.exp(-4.5), abs=1e-3)


def test_deck_error_fails(tmp_path):
    broken = RC.format(name="broken").replace("r1 a b 1k", "r1 a b")
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path, "broken", broken)


def test_missing_record_fails(tmp_path):
    silent = RC.format(name="other")
    with pytest.raises(RuntimeError, match="wrote no"):
        ngspice.run(tmp_path, "silent", silent)


STOPPED = RC.replace("tran 10p 10n", "tran 10p 10n\necho timestep too small")


def test_stopped_run_is_repeated_with_the_next_deck(tmp_path):
    raw, index = ngspice.run_refined(tmp_path, "rc", [STOPPED.format(name="rc"), RC.format(name="rc")])
    assert index == 1
    assert (tmp_path / "rc.stop0.log").exists()
    assert rawfile.read(raw)["v(b)"][-1] == pytest.approx(1.0, abs=1e-3)


def test_first_deck_that_runs_is_kept(tmp_path):
    raw, index = ngspice.run_refined(tmp_path, "rc", [RC.format(name="rc"), STOPPED.format(name="rc")])
    assert index == 0
    assert not (tmp_path / "rc.stop0.log").exists()


def test_other_failures_are_not_repeated(tmp_path):
    broken = RC.format(name="rc").replace("r1 a b 1k", "r1 a b")
    with pytest.raises(RuntimeError):
        ngspice.run_refined(tmp_path, "rc", [broken, RC.format(name="rc")])
    assert not (tmp_path / "rc.stop0.log").exists()


def test_stop_in_the_last_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run_refined(tmp_path, "rc", [STOPPED.format(name="rc"), STOPPED.format(name="rc")])
