"""Comparator offset from one-sigma sensitivity runs with the kit's mismatch parameters."""

import math
import re

PARAMETER = re.compile(r"^\s*\.param\s+(sg13g2_lv_[np]mos_\w+_mm)\s*=\s*(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KINDS = ("vt", "l", "w", "u")


def read_mismatch_parameters(text):
    """The lv MOS mismatch parameters (delvto, factuo, dw, dl) of the kit's sg13g2_moslv_mismatch.lib."""
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    wanted = [f"sg13g2_lv_{kind}_{name}_mm" for kind in ("nmos", "pmos") for name in ("delvto", "factuo", "dw", "dl")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"mismatch parameters missing: {', '.join(missing)}")
    return values


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"bad value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mos_sigmas(parameters, polarity, width, length):
    """One-sigma deviations of one device: threshold (V), length and width (m), and the relative mobility."""
    area = width * length * 1e12
    prefix = f"sg13g2_lv_{polarity}"
    return {
        "vt": parameters[f"{prefix}_delvto_mm"] / math.sqrt(area),
        "l": parameters[f"{prefix}_dl_mm"],
        "w": parameters[f"{prefix}_dw_mm"],
        "u": parameters[f"{prefix}_factuo_mm"] / math.sqrt(area),
    }


def perturb(subcircuit, device, kind, sigma):
    """Subcircuit text with one device moved by one sigma, and the extra lines it needs.

    A threshold shift is a source in series with the gate; the mobility factor scales the width,
    which moves the drain current by the same fraction; a resistor's sheet resistance scales its length.
    """
    lines = subcircuit.splitlines()
    index = [k for k, line in enumerate(lines) if line.split() and line.split()[0].upper() == f"X{device.upper()}"]
    if len(index) != 1:
        raise ValueError(f"device {device} found {len(index)} times")
    fields = lines[index[0]].split()
    if kind == "vt":
        gate = fields[2]
        fields[2] = f"{gate}_shifted"
        extra = f"vshift_{device.lower()} {gate}_shifted {gate} {sigma:.6e}"
        lines[index[0]] = " ".join(fields)
        lines.insert(index[0] + 1, extra)
        return "\n".join(lines)
    key = {"l": "l", "w": "w", "u": "w", "r": "l"}[kind]
    for position, field in enumerate(fields):
        if field.startswith(f"{key}="):
            old = value(field.split("=", 1)[1])
            new = old * (1 + sigma) if kind in ("u", "r") else old + sigma
            fields[position] = f"{key}={new:.6e}"
            lines[index[0]] = " ".join(fields)
            return "\n".join(lines)
    raise ValueError(f"device {device} has no {key}=")


def pair_sigma(shift):
    """Offset sigma of a matched pair from the shift that one of its devices gives at one sigma."""
    return math.sqrt(2) * abs(shift)


def group_sigmas(shifts):
    """RSS of each group's pair sigma over its kinds; shifts maps (group, kind) to the one-device shift."""
    groups = {}
    for (group, kind), shift in shifts.items():
        if not math.isfinite(shift):
            raise ValueError(f"{group} {kind}: shift is not finite")
        groups[group] = groups.get(group, 0.0) + pair_sigma(shift) ** 2
    return {group: math.sqrt(total) for group, total in groups.items()}


def total_sigma(groups):
    values = list(groups.values())
    if not values or not all(math.isfinite(item) for item in values):
        raise ValueError("no finite group sigmas")
    return math.sqrt(sum(item ** 2 for item in values))
