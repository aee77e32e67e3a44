import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import looprecord, rawfile, records, sinc

FIRST_RISE = 300e-9
FIRST_CYCLE = 18  # two cycles after reset release
LAST_CYCLE = 48
AVERAGE_CYCLES = 16
COMMON_MODE = 0.6


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(run / "startup.raw")

    # every code from two cycles after reset on must be decided, or this raises
    cycles = np.arange(FIRST_CYCLE, LAST_CYCLE + 1)
    v = looprecord.outputs(plot, FIRST_RISE, cycles, supply)
    u = looprecord.inputs(plot, FIRST_RISE, cycles)
    window = slice(len(cycles) - AVERAGE_CYCLES, None)
    print(f"mean_err_pct = {100 * abs(np.mean(v[window] - u[window])) / sinc.FULL_SCALE_SPAN:.4f}")

    # output common modes at the end of phase 2 of the last cycles
    ends = FIRST_RISE + (cycles[window] + 1) * looprecord.PERIOD - 0.5e-9
    for name in ("x1", "q"):
        positive = records.sample(plot["time"], plot[f"v(xcore.{name}p)"], ends)
        negative = records.sample(plot["time"], plot[f"v(xcore.{name}n)"], ends)
        offset = np.mean((positive + negative) / 2) - COMMON_MODE
        print(f"{name}_cm_error_mv = {abs(offset) * 1e3:.3f}")


if __name__ == "__main__":
    main()
