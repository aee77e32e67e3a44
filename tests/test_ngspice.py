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
