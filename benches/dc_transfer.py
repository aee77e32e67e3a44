import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import looprecord, rawfile, sinc

FIRST_RISE = 300e-9
RESET_CYCLES = 16
STEP_CYCLES = 136
SETTLE_CYCLES = 8
AVERAGE_CYCLES = 128
INPUT_STEPS = (-96, -45, 5, 51, 99)  # in units of LSB/32 = 4.6875 mV
GRID = 0.15 / 32


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(run / "dc_transfer.raw")
    cycles = np.arange(RESET_CYCLES, RESET_CYCLES + STEP_CYCLES * len(INPUT_STEPS))
    v = looprecord.outputs(plot, FIRST_RISE, cycles, supply)
    u = looprecord.inputs(plot, FIRST_RISE, cycles)

    starts = [k * STEP_CYCLES + SETTLE_CYCLES for k in range(len(INPUT_STEPS))]
    ideal = np.repeat(np.array(INPUT_STEPS) * GRID, STEP_CYCLES)
    if np.max(np.abs(u - ideal)) > 1e-3:
        raise SystemExit("input pins do not hold the staircase")
    errors = looprecord.window_errors(v, ideal, starts, AVERAGE_CYCLES)
    for step, error in zip(INPUT_STEPS, errors):
        print(f"err_{'m' if step < 0 else 'p'}{abs(step)}_pct = {100 * error / sinc.FULL_SCALE_SPAN:.4f}")
    print(f"err_pct = {100 * abs(looprecord.worst(errors)) / sinc.FULL_SCALE_SPAN:.4f}")


if __name__ == "__main__":
    main()
