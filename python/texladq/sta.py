"""Figures read from OpenSTA path reports."""
import re

ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def data_arrival_ns(report):
    """Arrival time of the reported worst path, in ns.

    The report lists the arrival twice, once positive in the path and once
    negated in the slack sum; the first is taken and the second must match.
    """
    values = [float(match.group(1)) for match in map(ARRIVAL.match, report.splitlines()) if match]
    if len(values) != 2 or abs(values[0] + values[1]) > 1e-9:
        raise ValueError(f"expected one path with its arrival twice, found {values}")
    if values[0] <= 0:
        raise ValueError(f"path arrival {values[0]} ns is not positive")
    return values[0]
