import numpy as np
import pytest

from conftest import CASES
from texladq import edges, rawfile


def ramp_record():
    plot = rawfile.read(CASES / "edges_ramp.raw")
    return plot["time"], plot["v(p)"], plot["v(q)"]


def test_edges_of_a_known_waveform():
    times, p, q = ramp_record()
    found = edges.transitions(times, p, 1.0)
    assert [edge.rising for edge in found] == [True, False]
    assert found[0].time == pytest.approx(2.0e-9, abs=2e-12)
    assert found[1].time == pytest.approx(12.0e-9, abs=2e-12)
    assert found[0].duration == pytest.approx(100e-12, abs=3e-12)
    assert found[1].duration == pytest.approx(200e-12, abs=3e-12)

    found = edges.transitions(times, q, 1.0)
    assert found[0].time == pytest.approx(3.0e-9, abs=2e-12)
    assert found[0].duration == pytest.approx(150e-12, abs=3e-12)
    assert found[1].time == pytest.approx(11.0e-9, abs=2e-12)
    assert found[1].duration == pytest.approx(100e-12, abs=3e-12)


def test_interval_between_two_signals_keeps_its_sign():
    times, p, q = ramp_record()
    p_edges = edges.transitions(times, p, 1.0)
    q_edges = edges.transitions(times, q, 1.0)
    p_rise = edges.edge_times(p_edges, True)[0]
    q_rise = edges.first_after(edges.edge_times(q_edges, True), p_rise, 5e-9)
    q_fall = edges.edge_times(q_edges, False)[0]
    p_fall = edges.first_after(edges.edge_times(p_edges, False), q_fall, 5e-9)
    assert q_rise - p_rise == pytest.approx(1.0e-9, abs=3e-12)
    assert p_fall - q_fall == pytest.approx(1.0e-9, abs=3e-12)
    with pytest.raises(ValueError, match="no event"):
        edges.first_after(edges.edge_times(p_edges, True), q_rise, 5e-9)


def test_half_swing_level_moves_the_crossing():
    times, p, _ = ramp_record()
    assert edges.crossings(times, p, 0.5, True)[0] == pytest.approx(2.0e-9, abs=2e-12)
    assert edges.crossings(times, p, 0.25, True)[0] == pytest.approx(1.96875e-9, abs=2e-12)
    assert edges.crossings(times, p, 0.5, False)[0] == pytest.approx(12.0e-9, abs=2e-12)


def test_first_after_takes_the_earliest_in_either_order():
    assert edges.first_after([3e-9, 5e-9], 1e-9, 10e-9) == 3e-9
    assert edges.first_after([5e-9, 3e-9], 1e-9, 10e-9) == 3e-9


def test_runt_pulse_is_no_edge():
    times = np.linspace(0, 10e-9, 1001)
    vector = np.where((times > 4e-9) & (times < 6e-9), 0.7, 0.0)
    with pytest.raises(ValueError, match="does not swing"):
        edges.transitions(times, vector, 1.0)


def test_sine_crossings():
    times = np.linspace(0, 1e-6, 100001)
    vector = np.sin(2 * np.pi * 5e6 * times)
    rising = edges.crossings(times, vector, 0.0, True)
    falling = edges.crossings(times, vector, 0.0, False)
    assert np.allclose(rising, np.arange(1, 5) * 200e-9, atol=1e-12)
    assert np.allclose(falling, 100e-9 + np.arange(5) * 200e-9, atol=1e-12)


def test_mean_power_of_known_current():
    times = np.linspace(0, 100e-9, 1001)
    current = np.where(times < 50e-9, 2e-3, 0.0)
    assert edges.mean_power(times, np.full_like(times, 1e-3), 1.2, 10e-9, 90e-9) == pytest.approx(1.2e-3, rel=1e-9)
    assert edges.mean_power(times, current, 1.2, 0.0, 100e-9) == pytest.approx(1.2e-3, rel=2e-3)
    with pytest.raises(ValueError, match="inside the record"):
        edges.mean_power(times, current, 1.2, 50e-9, 200e-9)


def test_garbled_vectors_fail():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="does not increase"):
        edges.crossings(times[::-1], times, 0.5e-9)
    with pytest.raises(ValueError, match="non-finite"):
        edges.crossings(times, np.where(times > 0.5e-9, np.nan, 0.0), 0.5)
    with pytest.raises(ValueError, match="differ in shape"):
        edges.crossings(times, times[:-1], 0.5)
    with pytest.raises(ValueError, match="fewer than two"):
        edges.crossings(times[:1], times[:1], 0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes((CASES / "edges_ramp.raw").read_bytes()[:-1000])
    with pytest.raises(ValueError, match="truncated"):
        rawfile.read(cut)


def test_garbled_file_fails(tmp_path):
    blob = (CASES / "edges_ramp.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points", b"No. Pints", 1))
    with pytest.raises(ValueError):
        rawfile.read(garbled)
