"""Average power drawn from bench sources over whole clock periods."""

import numpy as np


def average_power(times, voltages, currents, start, periods, period):
    """Mean of the sum of V times I into the IP, over the given number of whole periods from start.

    currents are the ngspice branch currents of the bench sources, which flow into the
    source's positive node, so power delivered to the circuit is -V*I.
    """
    times = np.asarray(times, dtype=float)
    stop = start + periods * period
    if periods < 1 or times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise ValueError("record does not cover the averaging window")
    grid = np.linspace(start, stop, 200 * periods + 1)
    total = np.zeros_like(grid)
    if not voltages:
        raise ValueError("no source given")
    for name, voltage in voltages.items():
        if name not in currents:
            raise ValueError(f"no current recorded for source {name}")
        volts = np.interp(grid, times, np.asarray(voltage, dtype=float))
        amps = np.interp(grid, times, np.asarray(currents[name], dtype=float))
        total -= volts * amps
    return float(np.trapezoid(total, grid) / (stop - start))
