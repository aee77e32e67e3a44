#!/usr/bin/env python3
"""Gain of OTA1 and OTA2 against output swing, centred on the running loop's output common mode."""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from texladq import rawfile, swing  # noqa: E402

import loop_pm  # noqa: E402

LEVELS = np.round(np.arange(-0.8, 0.8001, 0.01), 4)
GATE = (0.2, 0.8, 0.004)
STEP = 1e-4

# block, top instance, outputs, summing nodes, the swing each must hold a side, phase levels in its integrating phase
OTAS = {
    "ota1": ("xint1", "x1p", "x1n", 0.15, {"p2": True, "p1": False}),
    "ota2": ("xint2", "qp", "qn", 0.21, {"p1": True, "p2": False}),
}


def exposed_gate(netlist):
    """The cell netlist with each OTA's CMFB gate net CMC brought out as a last port."""
    result, found = [], set()
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() in OTAS:
            line += " CMC"
            found.add(fields[1].lower())
        result.append(line)
    if found != set(OTAS):
        raise ValueError(f"netlist lacks {', '.join(sorted(set(OTAS) - found))}")
    return "\n".join(result) + "\n"


def dc_deck(header, cells, vdd, cell, input_cm, output_cm, phases, step):
    levels = "\n".join(f"v{name} {name}src 0 {vdd if high else 0}\nv{name}b {name}bsrc 0 {0 if high else vdd}"
                       for name, high in phases.items())
    lo, hi, increment = GATE
    return f"""{cell} open-loop gain against forced output swing
.include {header}
.include {cells}
vdd vdd 0 {vdd}
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn bias
vcm vcm 0 0.6
vicm icm 0 {input_cm:.6f}
vid inp icm dc {step}
{levels}
rp1 p1src p1 50
rp1b p1bsrc p1b 50
rp2 p2src p2 50
rp2b p2bsrc p2b 50
* bench fixture: the outputs are forced to the loop's common mode and a differential level
vlevel level 0 0
boutp outpforce 0 v = {output_cm:.6f} + 0.5 * v(level)
boutn outnforce 0 v = {output_cm:.6f} - 0.5 * v(level)
vsensep outpforce outp 0
vsensen outnforce outn 0
vgate cmc 0 0.45
xota vdd 0 inp icm outp outn vcm p1 p1b p2 p2b vbp vbpc vbnc vbn cmc {cell}
.control
set num_threads=1
dc vlevel {LEVELS[0]} {LEVELS[-1]} 0.01 vgate {lo} {hi} {increment}
write sweep.raw i(vsensep) i(vsensen)
.endc
.end
"""


def sweep(work, header, cells, vdd, cell, input_cm, output_cm, phases, step):
    folder = work / f"{cell}_{'step' if step else 'zero'}"
    text = dc_deck(header, cells, vdd, cell, input_cm, output_cm, phases, step)
    raw = loop_pm.run(folder, "sweep", text)
    plot = rawfile.read(raw)
    gates = np.arange(GATE[0], GATE[1] + GATE[2] / 2, GATE[2])
    shape = (len(gates), len(LEVELS))
    positive, negative = plot["i(vsensep)"].real, plot["i(vsensen)"].real
    if positive.size != shape[0] * shape[1]:
        raise RuntimeError(f"{folder}: {positive.size} points, expected {shape[0] * shape[1]}")
    # the first source varies fastest: rows are gate values, columns are levels
    common = (positive + negative).reshape(shape).T
    differential = (positive - negative).reshape(shape).T
    return gates, common, differential


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # the running loop's output and summing-node levels at the end of phase 2
    probed = work / "cells_probed.spice"
    probed.write_text(loop_pm.probed_cells(netlist))
    plot, nodes = loop_pm.transient(work, header, probed, vdd)
    state = loop_pm.sample(plot, nodes, (loop_pm.CYCLES - 1) * loop_pm.PERIOD + 38.3e-9)

    cells = work / "cells_gate.spice"
    cells.write_text(exposed_gate(netlist))
    for cell, (top, outp, outn, side_swing, phases) in OTAS.items():
        output_cm = (state[outp] + state[outn]) / 2
        input_cm = (state[f"{top}.sump"] + state[f"{top}.sumn"]) / 2
        gates, common, differential = sweep(work, header, cells, vdd, cell, input_cm, output_cm, phases, 0.0)
        _, _, stepped = sweep(work, header, cells, vdd, cell, input_cm, output_cm, phases, STEP)
        gains = swing.gain_curve(LEVELS, gates, common, differential, stepped, STEP)
        centre = swing.at_level(LEVELS, gains, 0.0)
        ends = [swing.at_level(LEVELS, gains, sign * 2 * side_swing) for sign in (1, -1)]
        upper, lower = swing.swing_limits(LEVELS, gains)
        print(f"{cell}_loop_cm_v = {output_cm:.4f}")
        print(f"{cell}_input_cm_v = {input_cm:.4f}")
        print(f"{cell}_gain0_db = {20 * np.log10(centre):.2f}")
        print(f"{cell}_gain_end_db = {20 * np.log10(min(ends)):.2f}")
        print(f"{cell}_drop_db = {20 * np.log10(centre / min(ends)):.2f}")
        print(f"{cell}_swing_pos_v = {upper / 2:.4f}")
        print(f"{cell}_swing_neg_v = {lower / 2:.4f}")


if __name__ == "__main__":
    main()
