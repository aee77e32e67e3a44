import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import int2_load  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_load_keeps_the_sampling_network_and_drops_ota2():
    text = int2_load.load_subcircuit((ROOT / "spice" / "int2.spice").read_text())
    found = devices(text)
    names = [words[0] for words in found]
    assert len(found) == 28
    assert sorted(name for name in names if name.startswith("XC")) == ["XCF1N", "XCF1P", "XCS2N", "XCS2P"]
    assert not any("ota2" in words for words in found)
    assert not any(word.startswith("SUM") for words in found for word in words)


def test_summing_nodes_go_to_vcm():
    source = """.subckt int2 VDD VSS X1P VCM SUMP
XCF1P BOTFP SUMP cap_cmim w=1u l=1u m=1
XMF1IPN BOTFP P1 X1N VSS sg13_lv_nmos w=8u l=0.13u
XCIP QP SUMP cap_cmim w=1u l=1u m=1
.ends int2
"""
    found = devices(int2_load.load_subcircuit(source))
    assert found[0][:3] == ["XCF1P", "BOTFP", "VCM"]
    assert found[1][3] == "X1N"
    assert len(found) == 2


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        int2_load.load_subcircuit(".subckt int1 VDD VSS\nXCS1P A B cap_cmim\n.ends int1\n")


def test_truncated_subcircuit_fails():
    with pytest.raises(ValueError):
        int2_load.load_subcircuit(".subckt int2 VDD VSS X1P\nXCS2P BOTSP TOPSP cap_cmim w=1u l=1u m=1\n")


def test_subcircuit_without_network_fails():
    with pytest.raises(ValueError):
        int2_load.load_subcircuit(".subckt int2 VDD VSS\nXCIP QP SUMP cap_cmim w=1u l=1u m=1\n.ends int2\n")
