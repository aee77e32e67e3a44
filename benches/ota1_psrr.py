import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import rawfile, records, tonefit

PERIOD = 39.0625e-9
FIRST_EDGE = 200e-9
# the short record starts later, once the bias and CMFB have settled from the supply ramp
FULL_START = 16
FULL_CYCLES = 171
SHORT_START = 40
SHORT_CYCLES = 60
TONE_HZ = 150e3
TONE_V = 20e-3
CS1 = 500e-15
CI1 = 500e-15


def tone(plot, start, count, fit):
    """Supply and x1 tones over count cycles from cycle start, sampled at the end of phase 2."""
    cycles = np.arange(start, start + count)
    instants = FIRST_EDGE + (cycles + 1) * PERIOD - 0.3e-9
    x1 = records.sample(plot["time"], plot["v(x1p)"] - plot["v(x1n)"], instants)
    supply = records.sample(plot["time"], plot["v(vdd)"], instants)
    supply_tone = fit(instants, supply, TONE_HZ)
    if abs(supply_tone - TONE_V) > 0.05 * TONE_V:
        raise SystemExit(f"supply tone reads {supply_tone * 1e3:.2f} mV, not {TONE_V * 1e3:.0f} mV")
    return fit(instants, x1, TONE_HZ), np.mean(x1)


def main():
    # the whole-period record is a design run kept beside the bench that the row judges
    full = len(sys.argv) > 1 and sys.argv[1] == "full"
    plot = rawfile.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ota1_psrr.raw")
    gain = tonefit.reset_integrator_gain(CS1, CI1)

    short_tone, offset = tone(plot, SHORT_START, SHORT_CYCLES, tonefit.partial_tone_amplitude)
    print(f"x1_offset_mv = {offset * 1e3:.3f}")
    if full:
        full_tone, _ = tone(plot, FULL_START, FULL_CYCLES, tonefit.tone_amplitude)
        print(f"psrr_short_db = {tonefit.psrr_db(TONE_V, short_tone, gain):.2f}")
        print(f"x1_tone_uv = {full_tone * 1e6:.3f}")
        print(f"psrr_db = {tonefit.psrr_db(TONE_V, full_tone, gain):.2f}")
    else:
        print(f"x1_tone_uv = {short_tone * 1e6:.3f}")
        print(f"psrr_db = {tonefit.psrr_db(TONE_V, short_tone, gain):.2f}")


if __name__ == "__main__":
    main()
