"""Magic's flat netlist of a drawn cell made fit to simulate: parallel fingers merged, shorted dummies
dropped and series resistor segments joined, with every wiring capacitor kept."""

import os
import re
import sys
import tempfile
from collections import defaultdict

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
# the kit's other devices, which pass through as Magic wrote them
KIT_MODELS = {"cap_cmim", "cap_rfcmim", "dantenna", "dpantenna", "sg13_hv_svaricap", "npn13g2", "npn13g2l",
              "npn13g2v", "pnpmpa", "schottky_nbl1", "ntap1", "ptap1"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# fields summed when fingers merge, and the unit each is written in
SUMMED = {"w": "u", "ad": "p", "as": "p", "pd": "u", "ps": "u"}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def written(value, unit):
    return f"{value / SCALES[unit]:.10g}{unit}"


class Card:
    """One element: its name, nodes, model (none for C and R cards), value and parameters."""

    def __init__(self, name, nodes, model=None, value=None, params=None, text=None):
        self.name = name
        self.nodes = list(nodes)
        self.model = model
        self.value = value
        self.params = dict(params or {})
        self.text = text

    def line(self):
        if self.text is not None:
            return self.text
        words = [self.name, *self.nodes]
        if self.model is not None:
            words.append(self.model)
        if self.value is not None:
            words.append(f"{self.value:.12g}")
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


class Cell:
    def __init__(self, name, ports, cards):
        self.name = name
        self.ports = ports
        self.cards = cards


def cards_of(text):
    """Logical lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_card(line):
    words = line.split()
    name = words[0]
    kind = name[0].upper()
    if kind == "X":
        split = next((place for place, word in enumerate(words) if "=" in word), len(words))
        nodes, params = words[1:split], words[split:]
        if len(nodes) < 3 or any("=" not in word for word in params):
            raise NetlistError(f"cannot read the instance {line!r}")
        pairs = {}
        for param in params:
            key, _, value = param.partition("=")
            if not key or not value:
                raise NetlistError(f"cannot read the parameter {param!r} in {line!r}")
            pairs[key.lower()] = value
        model = nodes.pop()
        card = Card(name, nodes, model=model, params=pairs, text=line)
        known = MOS_MODEL.fullmatch(model) or model.lower() in RESISTOR_MODELS | KIT_MODELS
        if not known:
            raise NetlistError(f"no device {model} in the kit: {line!r}")
        if MOS_MODEL.fullmatch(model) or model.lower() in RESISTOR_MODELS:
            expected = 4 if MOS_MODEL.fullmatch(model) else 3
            if len(nodes) != expected:
                raise NetlistError(f"{model} needs {expected} nodes in {line!r}")
            for key in ("w", "l", *SUMMED):
                if key in pairs:
                    number(pairs[key])
            if "w" not in pairs or "l" not in pairs:
                raise NetlistError(f"no w or l in {line!r}")
        return card
    if kind in "CR":
        if len(words) < 4 or any("=" in word for word in words[1:4]):
            raise NetlistError(f"cannot read {line!r}")
        value = number(words[3])
        if value < 0:
            raise NetlistError(f"negative value in {line!r}")
        return Card(name, words[1:3], value=value, text=line)
    raise NetlistError(f"unexpected card {line!r}")


def parse(text, cell=None):
    """The one subcircuit of the netlist (or the one named cell), which must end with its .ends."""
    found = None
    inside = None
    for line in cards_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {words[1:2]} opens inside {inside.name}")
            if len(words) < 3:
                raise NetlistError(f"cannot read {line!r}")
            inside = Cell(words[1], words[2:], [])
        elif head == ".ends":
            if inside is None:
                raise NetlistError(".ends outside a subcircuit")
            if len(words) > 1 and words[1] != inside.name:
                raise NetlistError(f".ends {words[1]} closes {inside.name}")
            if cell is None or inside.name == cell:
                if found is not None:
                    raise NetlistError("more than one subcircuit; name the cell")
                found = inside
            inside = None
        elif head.startswith("."):
            if inside is not None:
                raise NetlistError(f"unexpected control card {line!r} in {inside.name}")
        elif inside is None:
            raise NetlistError(f"card outside a subcircuit: {line!r}")
        else:
            inside.cards.append(parse_card(line))
    if inside is not None:
        raise NetlistError(f"subcircuit {inside.name} has no .ends (truncated?)")
    if found is None:
        raise NetlistError(f"no subcircuit {cell}" if cell else "no subcircuit")

    # ngspice reads nets without regard to case; keep the ports' spelling
    spelling = {port.lower(): port for port in found.ports}
    for card in found.cards:
        card.nodes = [spelling.setdefault(node.lower(), node) for node in card.nodes]
    return found


def is_mos(card):
    return card.model is not None and MOS_MODEL.fullmatch(card.model) is not None


def is_resistor(card):
    return card.model is not None and card.model.lower() in RESISTOR_MODELS


def is_capacitor(card):
    return card.model is None and card.name[0].upper() == "C"


def shorted(card):
    if is_mos(card):
        return card.nodes[0] == card.nodes[2]
    if is_resistor(card):
        return card.nodes[0] == card.nodes[1]
    return False


def merged_transistors(cards):
    """Parallel transistors, with drain and source in either order, as one device each.

    Fingers of one width become one finger with m, which PSP simulates exactly as the separate
    fingers. A wider ng would not: at the same total width it has less drain and gate capacitance.
    Fingers of unequal widths are summed into w and ng.
    """
    groups = {}
    for card in cards:
        drain, gate, source, bulk = card.nodes
        others = tuple(sorted((key, value) for key, value in card.params.items()
                              if key not in SUMMED and key not in ("l", "ng", "m")))
        key = (card.model, gate, bulk, frozenset((drain, source)), number(card.params["l"]), others)
        groups.setdefault(key, []).append(card)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        if len(fingers) == 1:
            merged.append(first)
            continue

        drain, source = first.nodes[0], first.nodes[2]
        shapes = {(number(card.params["w"]), number(card.params.get("ng", "1"))) for card in fingers}
        copies = [number(card.params.get("m", "1")) for card in fingers]
        junction = defaultdict(float)
        for card, copy in zip(fingers, copies):
            for side, net in (("d", card.nodes[0]), ("s", card.nodes[2])):
                for quantity in ("a", "p"):
                    field = quantity + side
                    if field in card.params:
                        junction[(quantity, net)] += copy * number(card.params[field])

        params = dict(first.params)
        if len(shapes) == 1:
            share = sum(copies)
            params["m"] = f"{share:.10g}"
        else:
            share = 1.0
            width = sum(copy * number(card.params["w"]) for card, copy in zip(fingers, copies))
            count = sum(copy * number(card.params.get("ng", "1")) for card, copy in zip(fingers, copies))
            params.pop("m", None)
            params["w"] = written(width, "u")
            params["ng"] = f"{count:.10g}"
        for side, net in (("d", drain), ("s", source)):
            for quantity in ("a", "p"):
                field = quantity + side
                if any(field in card.params for card in fingers):
                    params[field] = written(junction[(quantity, net)] / share, SUMMED[field])
        merged.append(Card(first.name, first.nodes, model=first.model, params=params))
    return merged


def joined_resistors(resistors, fixed):
    """Series segments joined through nodes that touch two alike segments and capacitors alone.

    A joined node's capacitance is moved to the two ends of its resistor in proportion to its
    place along it, so a node a quarter of the way from end A gives three quarters to A.
    Returns the resistors and, for each joined node, (end A, end B, fraction from A).
    """
    def kind(card):
        others = tuple(sorted((key, value) for key, value in card.params.items() if key != "l"))
        return (card.model.lower(), card.nodes[2], others)

    ends = defaultdict(list)
    for index, card in enumerate(resistors):
        for terminal in (0, 1):
            ends[card.nodes[terminal]].append((index, terminal))

    inner = set()
    for node, touching in ends.items():
        if node in fixed or len(touching) != 2:
            continue
        first, second = (resistors[index] for index, _ in touching)
        bent = any(number(card.params.get("b", "0")) != 0 for card in (first, second))
        if touching[0][0] != touching[1][0] and kind(first) == kind(second) and not bent:
            inner.add(node)

    joined, places, used = [], {}, set()
    for start, card in enumerate(resistors):
        if start in used:
            continue
        chain = chain_through(start, resistors, ends, inner)
        if chain is None:
            raise NetlistError(f"resistor {card.name} closes a loop of joined segments")
        used.update(index for index, _ in chain)
        if len(chain) == 1:
            joined.append(card)
            continue

        lengths = [number(resistors[index].params["l"]) for index, _ in chain]
        if min(lengths) <= 0:
            raise NetlistError(f"resistor segment of no length near {card.name}")
        total = sum(lengths)
        first_index, first_flip = chain[0]
        last_index, last_flip = chain[-1]
        end_a = resistors[first_index].nodes[1 if first_flip else 0]
        end_b = resistors[last_index].nodes[0 if last_flip else 1]
        run = 0.0
        for (index, flip), length in zip(chain[:-1], lengths[:-1]):
            run += length
            places[resistors[index].nodes[0 if flip else 1]] = (end_a, end_b, run / total)

        first = resistors[first_index]
        params = dict(first.params)
        params["l"] = written(total, "u")
        joined.append(Card(first.name, [end_a, end_b, first.nodes[2]], model=first.model, params=params))
    return joined, places


def chain_through(start, resistors, ends, inner):
    """The segments in series with one, in order, each as (index, reversed), or None for a loop."""
    def step(index, node):
        for other, terminal in ends[node]:
            if other != index:
                return other, terminal
        raise NetlistError(f"node {node} lost its second segment")

    def walk(index, node):
        path, seen = [], {index}
        while node in inner:
            index, terminal = step(index, node)
            if index in seen:
                return None
            seen.add(index)
            path.append((index, terminal == 1))
            node = resistors[index].nodes[1 - terminal]
        return path

    forward = walk(start, resistors[start].nodes[1])
    backward = walk(start, resistors[start].nodes[0])
    if forward is None or backward is None:
        return None
    # backward segments run towards node 0 of the start; reverse them to run from end A
    head = [(index, not flipped) for index, flipped in reversed(backward)]
    return head + [(start, False)] + forward


def moved_capacitors(capacitors, places, names):
    """Capacitors with joined nodes moved to resistor ends, one card a pair of nets.

    Returns the cards and the capacitance that the move put across a single net.
    """
    def spread(node):
        if node in places:
            end_a, end_b, fraction = places[node]
            return [(end_a, 1.0 - fraction), (end_b, fraction)]
        return [(node, 1.0)]

    kept, by_pair, across = [], {}, 0.0
    moved = defaultdict(float)
    for card in capacitors:
        first, second = card.nodes
        if first not in places and second not in places:
            copy = Card(card.name, card.nodes, value=card.value, text=card.text)
            kept.append(copy)
            by_pair.setdefault(frozenset(card.nodes), copy)
            continue
        for net_a, share_a in spread(first):
            for net_b, share_b in spread(second):
                part = card.value * share_a * share_b
                if net_a == net_b:
                    across += part
                else:
                    moved[frozenset((net_a, net_b))] += part

    taken = set(names)
    serial = 0
    for pair, farads in moved.items():
        if pair in by_pair:
            card = by_pair[pair]
            card.value += farads
            card.text = None
            continue
        while f"Cj{serial}" in taken:
            serial += 1
        name = f"Cj{serial}"
        taken.add(name)
        card = Card(name, sorted(pair), value=farads)
        kept.append(card)
        by_pair[pair] = card
    return kept, across


def simplify(cell):
    """The cell with its fingers merged, shorted dummies dropped and resistor segments joined."""
    transistors = [card for card in cell.cards if is_mos(card)]
    resistors = [card for card in cell.cards if is_resistor(card)]
    capacitors = [card for card in cell.cards if is_capacitor(card)]
    others = [card for card in cell.cards if not (is_mos(card) or is_resistor(card) or is_capacitor(card))]

    live_transistors = [card for card in transistors if not shorted(card)]
    live_resistors = [card for card in resistors if not shorted(card)]

    # a node that anything but a resistor end or a capacitor touches stays
    fixed = set(cell.ports) | {"0"}
    for card in live_transistors + others:
        fixed.update(card.nodes)
    for card in live_resistors:
        fixed.add(card.nodes[2])

    merged = merged_transistors(live_transistors)
    joined, places = joined_resistors(live_resistors, fixed)
    kept, across = moved_capacitors(capacitors, places, [card.name for card in cell.cards])

    # a chain that returns to the net it left is one more shorted dummy
    looped = [card for card in joined if shorted(card)]
    joined = [card for card in joined if not shorted(card)]

    counts = {
        "transistors": (len(transistors), len(merged)),
        "dummies": len(transistors) - len(live_transistors) + len(resistors) - len(live_resistors) + len(looped),
        "resistors": (len(resistors), len(joined)),
        "capacitors": (len(capacitors), len(kept)),
        "farads": (sum(card.value for card in capacitors), sum(card.value for card in kept), across),
    }
    return Cell(cell.name, cell.ports, merged + joined + others + kept), counts


def text_of(cell, title):
    lines = [f"* {title}", f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [card.line() for card in cell.cards]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def summary(name, counts):
    before, after, across = counts["farads"]
    return (f"{name}: {counts['transistors'][0]} transistors to {counts['transistors'][1]}, "
            f"{counts['resistors'][0]} resistor segments to {counts['resistors'][1]}, "
            f"{counts['dummies']} shorted dummies dropped, "
            f"{counts['capacitors'][0]} capacitors to {counts['capacitors'][1]}, "
            f"{after * 1e15:.2f} of {before * 1e15:.2f} fF kept, {across * 1e15:.2f} fF across one net")


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 -m texladq.pexmerge MAGIC_NETLIST OUTPUT [CELL]", file=sys.stderr)
        return 2
    source, target = arguments[0], arguments[1]
    cell_name = arguments[2] if len(arguments) == 3 else None
    try:
        with open(source) as handle:
            cell = parse(handle.read(), cell_name)
        if not any(card.model for card in cell.cards):
            raise NetlistError(f"{cell.name} has no devices")
        simple, counts = simplify(cell)
    except (OSError, ValueError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        # a stale netlist would pass for this one
        if os.path.exists(target):
            os.remove(target)
        return 1

    # written whole or not at all, so make never sees half a netlist
    folder = os.path.dirname(os.path.abspath(target))
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
        handle.write(text_of(simple, f"{cell.name}, extracted by Magic, fingers merged, dummies dropped, "
                                     "resistor segments joined"))
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, target)
    print(summary(cell.name, counts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
