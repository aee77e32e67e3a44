import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from texladq import rawfile, records, tonefit

PERIOD = 39.0625e-9
FIRST_EDGE = 200e-9
STARTUP_CYCLES = 16
SAMPLED_CYCLES = 171
TONE_HZ = 150e3
TONE_V = 20e-3

# (Cs1 + Ci1 + Cp) / Ci1 with Cs1 = Ci1 = 500 fF and Cp about 60 fF on each summing node
# (switch junctions, OTA1 input pair and wiring, from the schematic's estimates)
NOISE_GAIN = (500 + 500 + 60) / 500


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(run / "ota1_psrr.raw")
    cycles = np.arange(STARTUP_CYCLES, STARTUP_CYCLES + SAMPLED_CYCLES)

    # end of phase 2 is just before the next rising clock edge
    instants = FIRST_EDGE + (cycles + 1) * PERIOD - 0.3e-9
    x1 = records.sample(plot["time"], plot["v(x1p)"] - plot["v(x1n)"], instants)
    supply = records.sample(plot["time"], plot["v(vdd)"], instants)
    measured_supply_tone = tonefit.tone_amplitude(instants, supply, TONE_HZ)
    if abs(measured_supply_tone - TONE_V) > 0.05 * TONE_V:
        raise SystemExit(f"supply tone reads {measured_supply_tone * 1e3:.2f} mV, not {TONE_V * 1e3:.0f} mV")
    output_tone = tonefit.tone_amplitude(instants, x1, TONE_HZ)
    print(f"x1_tone_uv = {output_tone * 1e6:.3f}")
    print(f"x1_offset_mv = {np.mean(x1) * 1e3:.3f}")
    print(f"psrr_db = {tonefit.psrr_db(TONE_V, output_tone, NOISE_GAIN):.2f}")


if __name__ == "__main__":
    main()
