import numpy as np
import pytest

from conftest import CASES
from texladq import rawfile


def test_binary_matches_source():
    plot = rawfile.read(CASES / "rc_tran.raw")
    assert plot.name == "Transient Analysis"
    expected = np.sin(2 * np.pi * 1e6 * plot["time"])
    assert np.max(np.abs(plot["v(a)"] - expected)) < 1e-6


def test_ascii_matches_binary():
    binary = rawfile.read(CASES / "rc_tran.raw")
    ascii_plot = rawfile.read(CASES / "rc_tran_ascii.raw")
    for name in ("time", "v(a)", "v(b)"):
        assert np.allclose(binary[name], ascii_plot[name], rtol=0, atol=1e-12)


def test_truncated_binary_fails(tmp_path):
    blob = (CASES / "rc_tran.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-100])
    with pytest.raises(ValueError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(tmp_path):
    text = (CASES / "rc_tran_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    blob = (CASES / "rc_tran.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Points:", b"No Pointz ", 1))
    with pytest.raises(ValueError):
        rawfile.read(bad)


def test_garbled_ascii_value_fails(tmp_path):
    text = (CASES / "rc_tran_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    head, values = text.split("Values:\n", 1)
    lines = values.split("\n")
    lines[4] = "\tnot-a-number"
    bad.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(ValueError):
        rawfile.read(bad)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(ValueError):
        rawfile.read(empty)


def test_nan_value_fails(tmp_path):
    blob = bytearray((CASES / "rc_tran.raw").read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    # third variable (v(b)) of the fifth point
    offset = start + (5 * 3 + 2) * 8
    blob[offset:offset + 8] = np.array([np.nan], dtype="<f8").tobytes()
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(ValueError, match="non-finite value of v\\(b\\) at point 5"):
        rawfile.read(bad)


def test_required_vectors():
    plot = rawfile.read(CASES / "rc_tran.raw")
    plot.require(["time", "v(a)", "v(b)"])
    with pytest.raises(ValueError, match="rc_tran.raw lacks v\\(c\\), i\\(v1\\)"):
        plot.require(["v(a)", "v(c)", "i(v1)"])
