import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import rawfile, settling

STRETCHED_PHASE_START = 453.91e-9
STRETCHED_PHASE_END = 533.91e-9


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(run / "int1_settle.raw")
    times = plot["time"]
    supply = float(os.environ["SIGNOFF_VDD"])
    x1 = plot["v(x1p)"] - plot["v(x1n)"]
    p2d_rise = settling.crossing(times, plot["v(p2d)"], supply / 2, rising=True, after=STRETCHED_PHASE_START)

    # final value from the last 5 ns of the 80 ns phase 2
    settle = settling.settle_time(times, x1, p2d_rise, STRETCHED_PHASE_END - 5e-9, STRETCHED_PHASE_END - 0.2e-9)
    step = x1[times <= STRETCHED_PHASE_END - 0.2e-9][-1] - x1[times <= p2d_rise][-1]
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"p2d_after_clk_ns = {(p2d_rise - STRETCHED_PHASE_START) * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
