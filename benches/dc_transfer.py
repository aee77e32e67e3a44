import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import looprecord, ngspice, rawfile, sinc

FIRST_RISE = 300e-9
# x1's common mode is within 1 mV of its final level after 8 cycles of reset at tt
RESET_CYCLES = 8
SETTLE_CYCLES = 8
AVERAGE_CYCLES = 128
GRID = 0.15 / 32

# in steps of LSB/32; a multiple of 32 is an output level, where the loop idles and hides every error
INPUT_STEPS = (-99, -45, 5, 51, 99)

DECK = """texladq DC transfer at u = {steps} LSB/32, whole circuit on transistors
.include {header}
.include {netlist}
.include {root}/spice/int1.spice
.include {root}/spice/int2.spice
.include {root}/spice/quantizer.spice
.include {root}/spice/texladq_core.spice
{logic}
.option method=gear reltol=1e-3 chgtol=1e-13 klu

* every bench supply ramps up together from zero, nothing is preset
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp vrefp 0 pwl(0 0 200n 0.9)
vrefn vrefn 0 pwl(0 0 200n 0.3)
vcm vcm 0 pwl(0 0 200n 0.6)
vbiassupply biassupply 0 pwl(0 0 200n {vdd})
ibias biassupply ibias 20u
vtest test 0 0

* 25.6 MHz from 300 ns, reset released after {reset_cycles} cycles
vclksource clksource 0 pulse(0 {vdd} 300n 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50
vrstnsource rstnsource 0 pwl(0 0 {release:.6e} 0 {release_end:.6e} {vdd})
rrstn rstnsource rstn 50

* input held from the ramp
vinp inpsource 0 pwl(0 0 200n {inp:.8f})
vinn innsource 0 pwl(0 0 200n {inn:.8f})
rinp inpsource inp 50
rinn innsource inn 50

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk rstn test d0 d1 d2 d3 d4 d5 d6 d7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1 texladq_core

.control
set num_threads=1
save v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 1n {stop:.6e} 0 1n
rusage all
write {name}.raw v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
"""


def name(steps):
    return f"{'m' if steps < 0 else 'p'}{abs(steps)}"


def deck(steps, supply):
    logic = (ROOT / "benches" / "dwa_loop.inc").read_text().replace("$ROOT", str(ROOT))
    stop = FIRST_RISE + (RESET_CYCLES + SETTLE_CYCLES + AVERAGE_CYCLES) * looprecord.PERIOD
    release = FIRST_RISE + RESET_CYCLES * looprecord.PERIOD
    return DECK.format(steps=steps, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, logic=logic, vdd=supply, inp=0.6 + steps * GRID / 2, inn=0.6 - steps * GRID / 2,
                       stop=stop, name=name(steps), reset_cycles=RESET_CYCLES, release=release, release_end=release + 0.1e-9)


def window_error(raw, steps, supply):
    """Error of the 128-cycle average after the settling cycles, in volts."""
    plot = rawfile.read(raw)
    cycles = np.arange(RESET_CYCLES + SETTLE_CYCLES, RESET_CYCLES + SETTLE_CYCLES + AVERAGE_CYCLES)
    ideal = np.full(len(cycles), steps * GRID)
    looprecord.check_inputs(looprecord.inputs(plot, FIRST_RISE, cycles), ideal, 1e-3)
    v = looprecord.outputs(plot, FIRST_RISE, cycles, supply)
    return looprecord.window_errors(v, ideal, [0], AVERAGE_CYCLES)[0]


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # one run after the other, each from its own supply ramp: signoff gives this bench one core
    raws = [ngspice.run(run / name(steps), name(steps), deck(steps, supply)) for steps in INPUT_STEPS]

    errors = [window_error(raw, steps, supply) for raw, steps in zip(raws, INPUT_STEPS)]
    for steps, error in zip(INPUT_STEPS, errors):
        print(f"err_{name(steps)}_pct = {100 * error / sinc.FULL_SCALE_SPAN:.4f}")
    print(f"err_pct = {100 * abs(looprecord.worst(errors)) / sinc.FULL_SCALE_SPAN:.4f}")


if __name__ == "__main__":
    main()
