import os
import subprocess
import sys

import pytest

from conftest import CASES
from texladq import pexmerge

TEXT = (CASES / "pex_small.spice").read_text()
PYTHON = str(CASES.parents[1] / "python")


def near(value):
    # femtofarads and square micrometres sit far under pytest's default absolute tolerance
    return pytest.approx(value, rel=1e-9, abs=0)


def merged(text=TEXT):
    return pexmerge.simplify(pexmerge.parse(text, "pexcell"))


def by_name(cell):
    return {card.name: card for card in cell.cards}


def capacitance(cell):
    pairs = {}
    for card in cell.cards:
        if pexmerge.is_capacitor(card):
            pair = frozenset(card.nodes)
            pairs[pair] = pairs.get(pair, 0.0) + card.value
    return pairs


def run(source, target):
    return subprocess.run([sys.executable, "-m", "texladq.pexmerge", str(source), str(target), "pexcell"],
                          env={**os.environ, "PYTHONPATH": PYTHON}, capture_output=True, text=True)


def test_unequal_fingers_merge_to_summed_width():
    cell, counts = merged()
    pmos = by_name(cell)["X1"]
    assert pexmerge.number(pmos.params["w"]) == near(2.5e-6)
    assert pmos.params["ng"] == "2"
    assert counts["transistors"] == (9, 5)


def test_exchanged_finger_adds_its_junctions_by_net():
    pmos = by_name(merged()[0])["X1"]
    assert pmos.nodes == ["OUT", "IN", "VDD", "VDD"]
    assert pexmerge.number(pmos.params["ad"]) == near(0.44e-12)
    assert pexmerge.number(pmos.params["pd"]) == near(4.18e-6)
    assert pexmerge.number(pmos.params["as"]) == near(0.7e-12)
    assert pexmerge.number(pmos.params["ps"]) == near(5e-6)


def test_fingers_of_one_width_become_copies():
    nmos = by_name(merged()[0])["X12"]
    assert nmos.nodes == ["OUT", "VDD", "VSS", "VSS"]
    assert nmos.params["m"] == "2"
    assert "ng" not in nmos.params
    assert pexmerge.number(nmos.params["w"]) == near(0.6e-6)
    assert pexmerge.number(nmos.params["ad"]) == near(0.15e-12)
    assert pexmerge.number(nmos.params["pd"]) == near(1.6e-6)
    assert pexmerge.number(nmos.params["as"]) == near(0.275e-12)
    assert pexmerge.number(nmos.params["ps"]) == near(2.1e-6)


def test_other_length_or_exchanged_gate_stays_apart():
    names = by_name(merged()[0])
    assert {"X3", "X4", "X5"} <= set(names)
    assert pexmerge.number(names["X3"].params["w"]) == near(0.5e-6)
    assert names["X5"].nodes == ["IN", "OUT", "VSS", "VSS"]


def test_shorted_dummies_dropped():
    cell, counts = merged()
    assert not {"X6", "X7", "X8"} & set(by_name(cell))
    assert counts["dummies"] == 3


def test_segments_join_to_summed_length():
    cell, counts = merged()
    resistors = [card for card in cell.cards if pexmerge.is_resistor(card)]
    assert len(resistors) == 1
    assert pexmerge.number(resistors[0].params["l"]) == near(40e-6)
    assert sorted(resistors[0].nodes[:2]) == ["OUT", "VSS"]
    assert resistors[0].nodes[2] == "VSS"
    assert counts["resistors"] == (4, 1)


def test_inner_node_capacitance_moves_by_place():
    pairs = capacitance(merged()[0])
    assert pairs == near({
        frozenset(("OUT", "IN")): 4e-15, frozenset(("IN", "VSS")): 1e-15,
        frozenset(("OUT", "VDD")): 0.5e-15, frozenset(("VDD", "VSS")): 1.5e-15,
        frozenset(("OUT", "VSS")): 2e-15, frozenset(("IN", "VDD")): 0.25e-15,
        frozenset(("n7", "IN")): 0.125e-15,
    })
    assert not any(node.startswith("n1") or node.startswith("n2") for pair in pairs for node in pair)


def test_total_capacitance_conserved():
    cell, counts = merged()
    before, after, across = counts["farads"]
    assert before == near(9.875e-15)
    assert across == near(0.5e-15)
    assert after + across == near(before)
    assert sum(capacitance(cell).values()) == near(after)


def test_other_cards_and_ports_kept():
    cell, _ = merged()
    assert cell.ports == ["VDD", "VSS", "IN", "OUT"]
    assert by_name(cell)["Rfloat0"].nodes == ["n7", "0"]


def test_written_netlist_reads_back(tmp_path):
    target = tmp_path / "pexcell.spice"
    result = run(CASES / "pex_small.spice", target)
    assert result.returncode == 0, result.stderr
    assert "9 transistors to 5" in result.stdout
    text = target.read_text()
    assert text.splitlines()[1] == ".subckt pexcell VDD VSS IN OUT"
    again, counts = pexmerge.simplify(pexmerge.parse(text, "pexcell"))
    assert counts["transistors"] == (5, 5)
    assert counts["resistors"] == (1, 1)
    assert counts["farads"][0] == near(9.375e-15)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends pexcell\n", ""),
    lambda text: text[: text.index("C3 OUT IN")],
    lambda text: text.replace("C1 n1 IN 4f", "C1 n1 IN 4q"),
    lambda text: text.replace("C4 OUT VSS 0.5f", "C4 OUT VSS"),
    lambda text: text.replace("w=1.5u", "w=1.5uu"),
    lambda text: text.replace("X3 OUT IN VSS VSS", "X3 OUT IN VSS"),
    lambda text: text.replace("X4 OUT IN VSS VSS sg13_lv_nmos", "X4 OUT IN VSS VSS sg13_lv_nmos l"),
    lambda text: text.replace("Rfloat0 n7 0 1e15", "%%garbled line"),
    lambda text: text.replace(".subckt pexcell", ".subckt other"),
    lambda text: "",
])
def test_broken_input_fails_without_netlist(tmp_path, change):
    source = tmp_path / "broken.spice"
    source.write_text(change(TEXT))
    target = tmp_path / "out.spice"
    target.write_text("stale\n")
    result = run(source, target)
    assert result.returncode != 0
    assert result.stderr
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
