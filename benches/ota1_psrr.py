import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import ngspice, rawfile, records, tonefit

PERIOD = 39.0625e-9
FIRST_EDGE = 200e-9
# the short record starts later, once the bias and CMFB have settled from the supply ramp
FULL_START = 16
FULL_CYCLES = 171
SHORT_START = 36
SHORT_CYCLES = 60
TONE_HZ = 150e3
TONE_V = 20e-3
CS1 = 500e-15
CI1 = 500e-15

# ss_cold sample 4 stops on 'timestep too small' at 1.82 us with the 1 ns maximum step; a stopped run is
# repeated at 0.25 ns, which read ss_cold sample 3 within 0.1 dB of its 1 ns run
MAXIMUM_STEPS = ("1n", "0.25n")
TRANSIENT = re.compile(r"^tran 1n (\S+) 0 1n$", re.MULTILINE)


def decks(header, netlist):
    """The short-record deck with the corner's header and cells, once for each maximum step."""
    title, body = (ROOT / "benches" / "ota1_psrr.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    if len(TRANSIENT.findall(body)) != 1:
        raise ValueError("benches/ota1_psrr.sp needs exactly one 'tran 1n STOP 0 1n' line")
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    return [TRANSIENT.sub(lambda match: f"tran 1n {match.group(1)} 0 {step}", text) for step in MAXIMUM_STEPS]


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
    mode = sys.argv[1] if len(sys.argv) > 1 else None
    if mode not in ("full", "run"):
        raise SystemExit(f"mode must be 'run' or 'full', not {mode!r}")
    full = mode == "full"
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if mode == "run":
        _, index = ngspice.run_refined(run, "ota1_psrr", decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        print(f"maximum_step_ns = {float(MAXIMUM_STEPS[index].rstrip('n')):g}")
    plot = rawfile.read(run / "ota1_psrr.raw")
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
