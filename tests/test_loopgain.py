import numpy as np
import pytest

from conftest import CASES
from texladq import loopgain, rawfile

# element values of tests/cases/two_pole_tian.sp
GM1, R1, C1 = 1e-3, 1e6, 1.5915e-12
GM2, R2, C2 = 1e-4, 10e3, 159.15e-15
RLOAD, CLOAD = 20e3, 318.3e-15


def impedance(resistance, capacitance, frequency):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def two_pole(frequency):
    """Exact loop gain of the case circuit: T = gm1 Z1 gm2 (Z2 || Zload)."""
    z1 = impedance(R1, C1, frequency)
    z2 = impedance(R2, C2, frequency)
    zload = impedance(RLOAD, CLOAD, frequency)
    return GM1 * z1 * GM2 * z2 * zload / (z2 + zload)


def exact_margin():
    """Crossover of the two-pole loop from the quadratic in omega squared, and its margin."""
    gain = GM1 * R1 * GM2 * R2 * RLOAD / (R2 + RLOAD)
    first = 1 / (R1 * C1)
    second = 1 / (R2 * RLOAD / (R2 + RLOAD) * (C2 + CLOAD))
    # (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = omega^2
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    x = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    omega = np.sqrt(x)
    return 180 - np.degrees(np.arctan(omega / first) + np.arctan(omega / second)), omega / (2 * np.pi)


def case_loop():
    voltage_run, current_run = rawfile.read_plots(CASES / "two_pole_tian.raw")
    frequency = voltage_run["frequency"].real
    loop = loopgain.probe_loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], -current_run["i(vprobe)"], 1.0)
    return frequency, loop


def test_case_circuit_matches_exact_loop_gain():
    frequency, loop = case_loop()
    assert np.max(np.abs(loop / two_pole(frequency) - 1)) < 1e-3


def test_case_circuit_margin():
    margin, crossover = exact_margin()
    assert 45 < margin < 60
    frequency, loop = case_loop()
    measured, found = loopgain.phase_margin(frequency, loop)
    assert measured == pytest.approx(margin, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)


def test_either_run_alone_is_wrong():
    voltage_run, current_run = rawfile.read_plots(CASES / "two_pole_tian.raw")
    frequency = voltage_run["frequency"].real
    margin, _ = exact_margin()
    voltage_only = loopgain.voltage_ratio(voltage_run["v(x)"], voltage_run["v(y)"])
    current_only = loopgain.current_ratio(-current_run["i(vprobe)"], 1.0)
    assert abs(loopgain.phase_margin(frequency, voltage_only)[0] - margin) > 2
    assert abs(loopgain.phase_margin(frequency, current_only)[0] - margin) > 2


def test_factor_of_two_moves_the_margin():
    frequency = np.logspace(3, 10, 561)
    margin, _ = exact_margin()
    assert loopgain.phase_margin(frequency, two_pole(frequency))[0] == pytest.approx(margin, abs=0.05)
    assert loopgain.phase_margin(frequency, 2 * two_pole(frequency))[0] < margin - 5
    assert loopgain.phase_margin(frequency, 0.5 * two_pole(frequency))[0] > margin + 5


def test_swapped_sign_fails():
    frequency = np.logspace(3, 10, 561)
    with pytest.raises(ValueError, match="positive feedback"):
        loopgain.phase_margin(frequency, -two_pole(frequency))


def test_swapped_probe_sides_fail():
    frequency, loop = case_loop()
    voltage_run, current_run = rawfile.read_plots(CASES / "two_pole_tian.raw")
    swapped = loopgain.probe_loop_gain(voltage_run["v(y)"], voltage_run["v(x)"], current_run["i(vprobe)"], 1.0)
    with pytest.raises(ValueError):
        loopgain.phase_margin(frequency, swapped)


def test_single_pole_margin_is_ninety():
    frequency = np.logspace(0, 9, 361)
    loop = 1e4 / (1 + 1j * frequency / 100.0)
    margin, crossover = loopgain.phase_margin(frequency, loop)
    assert margin == pytest.approx(90, abs=0.1)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(ValueError, match="never falls"):
        loopgain.phase_margin(frequency, 1e3 / (1 + 1j * frequency / 1e9))
    with pytest.raises(ValueError, match="below unity"):
        loopgain.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e4))


def test_worst_margin_over_several_crossings():
    # a resonant loop crossing unity three times: the worst crossing counts, not the first
    frequency = np.logspace(3, 10, 1401)
    s = 2j * np.pi * frequency
    resonance = 2 * np.pi * 3e8
    loop = 1e3 / (1 + s / (2 * np.pi * 1e5)) * resonance ** 2 / (s ** 2 + 0.05 * resonance * s + resonance ** 2)
    found = loopgain.crossings(frequency, loop)
    assert len(found) >= 2
    margin, first = loopgain.phase_margin(frequency, loop)
    assert margin == pytest.approx(min(180 + phase for _, phase in found))
    assert first == found[0][0]


def test_worst_picks_the_smaller_in_both_orders():
    assert loopgain.worst({"phase1": 61.0, "third": 48.5}) == ("third", 48.5)
    assert loopgain.worst({"third": 48.5, "phase1": 61.0}) == ("third", 48.5)
    assert loopgain.worst({"phase1": 48.5, "third": 61.0}) == ("phase1", 48.5)
    assert loopgain.worst({"third": 61.0, "phase1": 48.5}) == ("phase1", 48.5)


def test_worst_rejects_missing_values():
    with pytest.raises(ValueError):
        loopgain.worst({})
    with pytest.raises(ValueError):
        loopgain.worst({"phase1": float("nan"), "phase2": 60.0})


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read_plots(tmp_path / "absent.raw")


def test_truncated_case_fails(tmp_path):
    blob = (CASES / "two_pole_tian.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 300])
    with pytest.raises(ValueError, match="truncated"):
        rawfile.read_plots(cut)


def test_garbled_case_fails(tmp_path):
    blob = (CASES / "two_pole_tian.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Variables:", b"No. Variablez:", 1))
    with pytest.raises(ValueError):
        rawfile.read_plots(bad)


def test_garbled_values_fail():
    frequency, loop = case_loop()
    broken = loop.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        loopgain.phase_margin(frequency, broken)
    with pytest.raises(ValueError):
        loopgain.phase_margin(frequency[::-1], loop)
    with pytest.raises(ValueError):
        loopgain.phase_margin(frequency[:5], loop[:5])


def test_unexcited_probe_fails():
    with pytest.raises(ValueError, match="not excited"):
        loopgain.voltage_ratio(np.zeros(4), np.ones(4))
