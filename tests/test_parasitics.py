import pytest

from conftest import CASES
from texladq import parasitics

TEXT = (CASES / "extracted_small.spice").read_text()


def test_known_totals():
    pairs = parasitics.couplings(TEXT, "ladderpart")
    total, shares = parasitics.node_capacitance(pairs, "N0")
    assert total == pytest.approx(2.05e-15, rel=1e-9, abs=0)
    assert shares["VREFN"] == pytest.approx(0.35e-15, rel=1e-9, abs=0)
    total, shares = parasitics.node_capacitance(pairs, "N1")
    assert total == pytest.approx(4.2e-15, rel=1e-9, abs=0)


def test_pair_order_does_not_matter():
    forward = parasitics.couplings(".subckt a X Y\nC1 X Y 1f\nC2 Y X 3f\n.ends\n", "a")
    assert forward == {("X", "Y"): pytest.approx(4e-15, rel=1e-9, abs=0)}


def test_mim_is_not_wiring():
    pairs = parasitics.couplings(TEXT, "ladderpart")
    assert parasitics.node_capacitance(pairs, "VREFN")[0] == pytest.approx(0.35e-15, rel=1e-9, abs=0)


def test_truncated_netlist_fails():
    with pytest.raises(ValueError):
        parasitics.couplings(TEXT.replace(".ends", ""), "ladderpart")


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3m", 3e-3), ("1meg", 1e6), ("4e-15", 4e-15)])
def test_value_suffixes(text, farads):
    assert parasitics.value(text) == pytest.approx(farads, rel=1e-9, abs=0)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        parasitics.couplings(TEXT.replace("1.5e-15", "1.5q"), "ladderpart")
    with pytest.raises(ValueError):
        parasitics.couplings(TEXT.replace("Cw0 N0 VSS 1.5e-15", "Cw0 N0 VSS"), "ladderpart")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        parasitics.main(tmp_path / "none.spice", "ladderpart", ["N0"])
    with pytest.raises(ValueError):
        parasitics.couplings(TEXT, "othercell")


def test_net_without_wiring_fails(capsys):
    with pytest.raises(ValueError):
        parasitics.main(CASES / "extracted_small.spice", "ladderpart", ["N7"])


def test_pair_wiring_names_each_terminal():
    pairs = parasitics.couplings((CASES / "extracted_pair.spice").read_text(), "pairpart")
    wiring = parasitics.pair_wiring(pairs, "TPP", "TPN", "BP", "BN", "RTP", nodes=2)
    assert wiring == pytest.approx({
        (("q", 0), ("s", 0)): 2.5e-15, (("s", 0), "plate_s"): 1.25e-15, (("q", 0), "plate_q"): 1.5e-15,
        (("s", 1), "reference"): 0.5e-15, (("s", 1), "fixed"): 3e-15, (("q", 1), "fixed"): 1.25e-15,
        (("q", 0), ("q", 1)): 2e-15, (("q", 1), ("s", 0)): 0.75e-15,
    }, rel=1e-9, abs=0)


def test_pair_wiring_swaps_the_plates_for_the_negative_pair():
    pairs = parasitics.couplings((CASES / "extracted_pair.spice").read_text(), "pairpart")
    wiring = parasitics.pair_wiring(pairs, "TPN", "TPP", "BN", "BP", "RTP", nodes=2)
    assert wiring[(("s", 0), "plate_s")] == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert wiring[(("q", 0), "plate_q")] == pytest.approx(1.25e-15, rel=1e-9, abs=0)


def test_pair_wiring_without_a_node_fails():
    pairs = parasitics.couplings((CASES / "extracted_pair.spice").read_text(), "pairpart")
    with pytest.raises(ValueError):
        parasitics.pair_wiring(pairs, "TPP", "TPN", "BP", "BN", "RTP", nodes=3)
