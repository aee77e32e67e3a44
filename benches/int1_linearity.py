import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from texladq import linearity, rawfile, records  # noqa: E402

import int1_linearity_deck as deck  # noqa: E402

AMPLITUDE = 0.6 * 10 ** (-3 / 20)
NAMES = ["time", "v(x1p)", "v(x1n)", "v(inp)", "v(inn)"]


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(run / "int1_linearity.raw")
    plot.require(NAMES)
    _, codes = deck.sequence()
    period = deck.PERIOD * 1e-9
    cycles = np.arange(deck.SETTLING_CYCLES, len(codes))

    # input read just before the end of phase 1; x1 just before phase 2 and just before its end
    times = plot["time"]
    starts = deck.FIRST_EDGE * 1e-9 + cycles * period
    inputs = records.sample(times, plot["v(inp)"] - plot["v(inn)"], starts + period / 2 - 1e-9)
    x1 = plot["v(x1p)"] - plot["v(x1n)"]
    before = records.sample(times, x1, starts + period / 2 - 0.5e-9)
    after = records.sample(times, x1, starts + period - 0.3e-9)
    levels = deck.dac_level(codes)
    coefficients, residue = linearity.fit(inputs, levels[cycles], levels[cycles - 1], after - before)
    second, third = linearity.harmonics_dbc(coefficients, AMPLITUDE)

    print(f"gain_input = {coefficients['input']:.5f}")
    print(f"gain_dac = {coefficients['dac']:.5f}")
    print(f"offset_mv = {coefficients['offset'] * 1e3:.3f}")
    print(f"input2_per_v = {coefficients['input2']:.4e}")
    print(f"input3_per_v2 = {coefficients['input3']:.4e}")
    print(f"previous_gain = {coefficients['previous']:.4e}")
    print(f"input_previous_per_v = {coefficients['input_previous']:.4e}")
    print(f"residue_uv = {np.sqrt(np.mean(residue ** 2)) * 1e6:.2f}")
    print(f"residue_max_uv = {np.max(np.abs(residue)) * 1e6:.2f}")
    print(f"reset_left_max_mv = {np.max(np.abs(before)) * 1e3:.3f}")
    print(f"hd2_dbc = {second:.2f}")
    print(f"hd3_dbc = {third:.2f}")


if __name__ == "__main__":
    main()
