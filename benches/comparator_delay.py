import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import latchdelay, rawfile

LATCH_EDGES = [(158.1e-9, True), (197.1e-9, False), (236.2e-9, True)]
POWER_WINDOW = (119.0e-9, 236.18e-9)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(run / "comparator_delay.raw")
    delays = latchdelay.decision_delays(plot["time"], plot["v(latch)"], plot["v(d)"], supply, LATCH_EDGES)
    power = latchdelay.average_power(plot["time"], supply, plot["i(vcomparator)"], *POWER_WINDOW)
    print(f"delay_rise_ns = {delays[0] * 1e9:.4f}")
    print(f"delay_fall_ns = {delays[1] * 1e9:.4f}")
    print(f"delay_ns = {max(delays) * 1e9:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()
