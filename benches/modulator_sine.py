import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import looprecord, power, rawfile, sinc

FIRST_RISE = 300e-9
FIRST_CYCLE = 24  # reset released at cycle 16, eight cycles to reach the sine
LAST_CYCLE = 279  # one sine period after the first sampled cycle
SINC_LENGTH = 16
SOURCES = ("vdd", "vrefp", "vrefn", "vcm", "vbiassupply")
NODES = {"vdd": "v(vdd)", "vrefp": "v(vrefp)", "vrefn": "v(vrefn)", "vcm": "v(vcm)", "vbiassupply": "v(biassupply)"}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(run / "modulator_sine.raw")
    cycles = np.arange(FIRST_CYCLE, LAST_CYCLE + 1)

    u = looprecord.inputs(plot, FIRST_RISE, cycles)
    v = looprecord.outputs(plot, FIRST_RISE, cycles, supply)
    print(f"track_err_pct = {sinc.tracking_error_pct(v, u, SINC_LENGTH):.4f}")
    print(f"mean_code_error_mv = {np.mean(v - u) * 1e3:.3f}")

    voltages = {name: plot[NODES[name]] for name in SOURCES}
    currents = {name: plot[f"i({name})"] for name in SOURCES}
    start = FIRST_RISE + FIRST_CYCLE * looprecord.PERIOD
    drawn = power.average_power(plot["time"], voltages, currents, start, len(cycles), looprecord.PERIOD)
    print(f"power_mw = {drawn * 1e3:.4f}")
    for name in SOURCES:
        alone = power.average_power(plot["time"], {name: voltages[name]}, {name: currents[name]},
                                    start, len(cycles), looprecord.PERIOD)
        print(f"power_{name}_mw = {alone * 1e3:.4f}")


if __name__ == "__main__":
    main()
