import math

import pytest

from texladq import offset

LIBRARY = """* mismatch
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""

CELL = """.subckt cell VDD VSS INP INN OUT
XMA OUT INP TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=1p ad=1p ps=6u pd=6u
XRA OUT VSS VSS rppd w=0.5u l=170u m=1 b=0
.ends"""


def test_parameters_and_sigmas():
    parameters = offset.read_mismatch_parameters(LIBRARY)
    sigmas = offset.mos_sigmas(parameters, "pmos", 8e-6, 0.5e-6)
    assert sigmas["vt"] == pytest.approx(1.1e-3)
    assert sigmas["u"] == pytest.approx(0.00165)
    assert sigmas["l"] == pytest.approx(2e-9)
    nmos = offset.mos_sigmas(parameters, "nmos", 1e-6, 0.25e-6)
    assert nmos["vt"] == pytest.approx(7.8e-3)


def test_missing_or_garbled_parameters_fail():
    with pytest.raises(ValueError):
        offset.read_mismatch_parameters(LIBRARY.replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_xx"))
    with pytest.raises(ValueError):
        offset.read_mismatch_parameters(LIBRARY[:120])
    with pytest.raises(ValueError):
        offset.read_mismatch_parameters(LIBRARY.replace("= 0.0022", "= 0.00x22"))


def test_threshold_shift_is_a_gate_source():
    text = offset.perturb(CELL, "MA", "vt", 1.1e-3)
    assert "XMA OUT INP_shifted TAIL VDD" in text
    assert "vshift_ma INP_shifted INP 1.100000e-03" in text
    assert text.count("INP_shifted") == 2


def test_size_shifts():
    assert "w=8.016000e-06" in offset.perturb(CELL, "MA", "u", 0.002)
    assert "w=8.004000e-06" in offset.perturb(CELL, "MA", "w", 4e-9)
    assert "l=5.020000e-07" in offset.perturb(CELL, "MA", "l", 2e-9)
    assert "l=1.702720e-04" in offset.perturb(CELL, "RA", "r", 0.0016)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        offset.perturb(CELL, "MB", "vt", 1e-3)
    with pytest.raises(ValueError):
        offset.perturb(CELL.replace("l=170u", "length=170u"), "RA", "r", 0.01)


def test_group_sums():
    groups = offset.group_sigmas({("pair", "vt"): 1e-3, ("pair", "l"): -1e-3, ("latch", "vt"): 0.5e-3})
    assert groups["pair"] == pytest.approx(2e-3)
    assert groups["latch"] == pytest.approx(math.sqrt(2) * 0.5e-3)
    assert offset.total_sigma(groups) == pytest.approx(math.sqrt(4e-6 + 0.5e-6))
    assert offset.total_sigma({"a": 3e-3, "b": 4e-3}) == pytest.approx(5e-3)
    assert offset.total_sigma({"b": 4e-3, "a": 3e-3}) == pytest.approx(5e-3)


def test_non_finite_shift_fails():
    with pytest.raises(ValueError):
        offset.group_sigmas({("pair", "vt"): float("nan")})
    with pytest.raises(ValueError):
        offset.total_sigma({})
    with pytest.raises(ValueError):
        offset.total_sigma({"a": float("inf")})
