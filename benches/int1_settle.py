import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from texladq import rawfile, settling

PERIOD = 39.0625e-9
STEP_CYCLE_RISE = 551.5625e-9
STRETCHED_PHASE_START = STEP_CYCLE_RISE + PERIOD / 2
STRETCHED_PHASE_END = STRETCHED_PHASE_START + 80e-9
NAMES = ["time", "v(x1p)", "v(x1n)", "v(p2d)", "v(p2)", "v(clk)", "v(xint1.sump)", "v(xint1.sumn)"]


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(run / "int1_settle.raw")
    plot.require(NAMES)
    times = plot["time"]
    if times[-1] < STRETCHED_PHASE_END - 0.2e-9:
        raise SystemExit("int1_settle.raw ends inside the stretched phase 2")
    supply = float(os.environ["SIGNOFF_VDD"])
    x1 = plot["v(x1p)"] - plot["v(x1n)"]
    p2d_rise = settling.crossing(times, plot["v(p2d)"], supply / 2, rising=True, after=STRETCHED_PHASE_START)

    # phase 2 ends where P2 falls; in the stretched cycle that is one period after the step cycle's clock edge
    clock_rise = settling.crossing(times, plot["v(clk)"], supply / 2, rising=True, after=STEP_CYCLE_RISE - 1e-9)
    p2_fall = settling.crossing(times, plot["v(p2)"], supply / 2, rising=False, after=clock_rise)
    real_end = clock_rise + PERIOD + (p2_fall - clock_rise)

    # final value from the last 5 ns of the 80 ns phase 2
    final_from, final_to = STRETCHED_PHASE_END - 5e-9, STRETCHED_PHASE_END - 0.2e-9
    settle = settling.settle_time(times, x1, p2d_rise, final_from, final_to)
    error = settling.error_at(times, x1, p2d_rise, real_end, final_from, final_to)
    step = x1[times <= final_to][-1] - x1[times <= p2d_rise][-1]

    # summing nodes entering the step cycle, after the balanced cycles
    summing = 0.5 * (plot["v(xint1.sump)"] + plot["v(xint1.sumn)"])
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"sum_cm_v = {float(np.interp(clock_rise, times, summing)):.4f}")
    print(f"p2d_after_clk_ns = {(p2d_rise - STRETCHED_PHASE_START) * 1e9:.3f}")
    print(f"window_ns = {(real_end - p2d_rise) * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"end_error_pct = {abs(error) * 100:.4f}")


if __name__ == "__main__":
    main()
