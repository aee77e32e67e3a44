"""Wiring capacitance of nets in a netlist extracted by Magic, read from its capacitor cards."""

import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read capacitance {text!r}")
    number, unit = float(match[1]), match[2].lower()
    if unit.startswith("meg"):
        return number * 1e6
    if unit and unit[0] not in SUFFIXES:
        raise ValueError(f"cannot read capacitance {text!r}")
    return number * (SUFFIXES[unit[0]] if unit else 1.0)


def couplings(text, cell):
    """Capacitor cards of one subcircuit as {(net, net): farads}; the subcircuit must end."""
    cards = text.replace("\n+", " ").splitlines()
    inside, ended, pairs = False, False, {}
    for card in cards:
        words = card.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends" and inside:
            inside, ended = False, True
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"short capacitor card: {card!r}")
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if not ended:
        raise ValueError(f"no complete subcircuit {cell}")
    return pairs


def node_capacitance(pairs, net):
    """Total wiring capacitance of a net to every other net, and the share to each."""
    shares = {}
    for (first, second), farads in pairs.items():
        if net in (first, second) and first != second:
            other = second if first == net else first
            shares[other] = shares.get(other, 0.0) + farads
    return sum(shares.values()), shares


def pair_wiring(pairs, stepping, quiet, plate_s, plate_q, reference, nodes=4):
    """Wiring of one pair of ladder chains in the terms of ladder.pair_gains, in farads.

    Nets are matched without regard to case. Every net that is neither a node of the pair, its plates
    nor its stepped reference counts as fixed, the other pair's nodes included.
    """
    names = {f"{stepping}{j}".lower(): ("s", j) for j in range(nodes)}
    names.update({f"{quiet}{j}".lower(): ("q", j) for j in range(nodes)})
    names.update({plate_s.lower(): "plate_s", plate_q.lower(): "plate_q", reference.lower(): "reference"})
    found = {terminal for terminal in names.values() if isinstance(terminal, tuple)}
    wiring = {}
    for (first, second), farads in pairs.items():
        ends = [names.get(first.lower(), "fixed"), names.get(second.lower(), "fixed")]
        if not any(isinstance(end, tuple) for end in ends) or ends[0] == ends[1]:
            continue
        found.discard(ends[0])
        found.discard(ends[1])
        key = tuple(sorted(ends, key=lambda end: (not isinstance(end, tuple), str(end))))
        wiring[key] = wiring.get(key, 0.0) + farads
    if found:
        raise ValueError(f"no wiring at {sorted(found)}")
    return wiring


def main(path, cell, nets):
    with open(path) as handle:
        pairs = couplings(handle.read(), cell)
    for net in nets:
        total, shares = node_capacitance(pairs, net)
        if total <= 0:
            raise ValueError(f"{net} has no wiring capacitance in {path}")
        largest = sorted(shares.items(), key=lambda item: -item[1])[:3]
        print(f"{net} = {total * 1e15:.2f} fF (" + ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in largest) + ")")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
