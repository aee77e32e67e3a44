#!/usr/bin/env python3
"""Generator of xschem/clkgen.sch: python3 xschem/clkgen.py > xschem/clkgen.sch"""

PORTS = [
    ("iopin", "VDD"), ("iopin", "VSS"),
    ("ipin", "CLK"), ("ipin", "RSTN"), ("ipin", "TEST"),
    ("opin", "P1"), ("opin", "P1B"), ("opin", "P1E"), ("opin", "P1EB"),
    ("opin", "P2"), ("opin", "P2B"), ("opin", "P2D"), ("opin", "P2DB"),
    ("opin", "LATCH"), ("opin", "PS"), ("opin", "PSB"), ("opin", "RST"), ("opin", "RSTB"),
]

# gate: (kind, output, inputs, nmos w, pmos w, nmos l, pmos l, reason)
# aoi21 is not(a and b or c)
# widths are per device; series devices of a nand or nor carry the stack width
GATES = [
    ("inv", "CLKB", ["CLK"], 6, 12, 0.13, 0.13, "drives the P2B, P2DB and latch gates"),

    # phase 1
    ("nand", "P1EB", ["CLK", "P2OFF"], 28, 24, 0.13, 0.13, "about 300 fF with the gates that follow"),
    ("inv", "P1E", ["P1EB"], 10, 20, 0.13, 0.13, "88u of nmos switch gates"),
    ("inv", "P1EDLY", ["P1E"], 1, 1.2, 0.13, 0.13, "holds P1 on after P1E falls"),
    ("nand", "P1", ["P1EB", "P1EDLY"], 24, 32, 0.13, 0.13, "rises with P1E, falls after P1EDLY"),
    ("inv", "P1B", ["P1"], 10, 20, 0.13, 0.13, "96u of pmos and the ladder, about 0.3 pF"),
    ("inv", "P1OFF", ["P1"], 1.1, 2.2, 0.13, 0.3, "slow on purpose, sets the gap before phase 2"),

    # phase 2
    ("nand", "P2B", ["CLKB", "P1OFF"], 30, 56, 0.13, 0.13, "336u of pmos switch gates, about 0.45 pF"),
    ("inv", "P2", ["P2B"], 7, 14, 0.13, 0.13, "104u of nmos switch gates"),

    # delayed phase 2 from the latch edge
    ("inv", "LATCHDLY", ["P1E"], 1, 0.5, 0.13, 1.6, "long pmos charges the delay capacitor, tracking slow devices"),
    ("inv", "LATCHDLYB", ["LATCHDLY"], 1, 2, 0.13, 0.13, "two stages square the slow ramp"),
    ("inv", "LATCHDONE", ["LATCHDLYB"], 2, 4, 0.13, 0.13, ""),
    ("nand", "P2DB", ["CLKB", "LATCHDONE"], 14, 10, 0.13, 0.13, "CLKB ends P2D together with P2"),
    ("inv", "P2D", ["P2DB"], 7, 16, 0.13, 0.13, "eight dac units and the ladder reset, about 0.28 pF"),
    ("inv", "P2OFF", ["P2D"], 0.8, 1.2, 0.13, 0.13, "slow on purpose, sets the gap before phase 1"),

    # comparator clock
    ("nand", "LATCHB", ["CLKB", "P1EB", "P2OFF"], 3, 1.5, 0.13, 0.13, "CLKB holds LATCH low from the end of phase 2"),
    ("inv", "LATCH", ["LATCHB"], 3, 6, 0.13, 0.13, "eight strongarm clock inputs"),

    # dac sampling phase, off in test mode
    ("aoi21", "PS", ["P1EB", "P1EDLY", "TEST"], 12, 24, 0.13, 0.13, "the P1 function with TEST, 64u of nmos"),
    ("inv", "PSB", ["PS"], 6, 12, 0.13, 0.13, "128u of pmos in the dac units"),

    # integrator reset, combinational
    ("inv", "TESTB", ["TEST"], 1, 2, 0.13, 0.13, ""),
    ("nand", "RST", ["RSTN", "TESTB"], 2, 2, 0.13, 0.13, "one stage from RSTN"),
    ("inv", "RSTB", ["RST"], 1, 2, 0.13, 0.13, ""),
]

# delay capacitor on LATCHDLY: cap_cmim side in um
DELAY_CAP_SIDE = 3.6

# estimated clock wiring inside and out of the cell, fF
WIRES = {
    "P1": 30, "P1B": 30, "P1E": 20, "P1EB": 20, "P2": 30, "P2B": 30, "P2D": 30, "P2DB": 20,
    "LATCH": 20, "PS": 30, "PSB": 30, "RST": 10, "RSTB": 10, "LATCHDLY": 2,
}

MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
DIFFUSION = 0.34


def fingers(width):
    return max(1, int(round(width / 5.0))) if width > 6 else 1


def number(value):
    return f"{value:.4g}"


def junctions(width, count):
    finger = width / count
    strips = (count + 1) / 2.0
    area = strips * finger * DIFFUSION
    perimeter = strips * 2 * (finger + DIFFUSION)
    return f"as={number(area)}p ad={number(area)}p ps={number(perimeter)}u pd={number(perimeter)}u"


def transistors():
    devices = []
    for kind, out, inputs, wn, wp, ln, lp, reason in GATES:
        count = len(inputs)
        if kind == "inv":
            devices.append((f"MN_{out}", "nmos", out, inputs[0], "VSS", wn, ln))
            devices.append((f"MP_{out}", "pmos", out, inputs[0], "VDD", wp, lp))
        elif kind == "nand":
            for index, name in enumerate(inputs):
                devices.append((f"MP_{out}_{index}", "pmos", out, name, "VDD", wp, lp))
            upper = out
            for index, name in enumerate(inputs):
                lower = "VSS" if index == count - 1 else f"{out}_N{index}"
                devices.append((f"MN_{out}_{index}", "nmos", upper, name, lower, wn, ln))
                upper = lower
        elif kind == "nor":
            for index, name in enumerate(inputs):
                devices.append((f"MN_{out}_{index}", "nmos", out, name, "VSS", wn, ln))
            upper = "VDD"
            for index, name in enumerate(inputs):
                lower = out if index == count - 1 else f"{out}_P{index}"
                devices.append((f"MP_{out}_{index}", "pmos", lower, name, upper, wp, lp))
                upper = lower
        elif kind == "aoi21":
            first, second, third = inputs
            devices.append((f"MN_{out}_0", "nmos", out, first, f"{out}_N0", wn, ln))
            devices.append((f"MN_{out}_1", "nmos", f"{out}_N0", second, "VSS", wn, ln))
            devices.append((f"MN_{out}_2", "nmos", out, third, "VSS", wn / 2, ln))
            devices.append((f"MP_{out}_0", "pmos", f"{out}_P0", first, "VDD", wp, lp))
            devices.append((f"MP_{out}_1", "pmos", f"{out}_P0", second, "VDD", wp, lp))
            devices.append((f"MP_{out}_2", "pmos", out, third, f"{out}_P0", wp, lp))
        else:
            raise ValueError(kind)
    return devices


def label(x, y, net, flip=False):
    rotation = "0 1" if flip else "0 0"
    return f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l_{x}_{y} sig_type=std_logic lab={net}}}"


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {generated by xschem/clkgen.py} 0 -200 0 0 0.4 0.4 {}"]
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")

    column = 0
    row = 0
    for gate in GATES:
        kind, out, inputs, wn, wp, ln, lp, reason = gate
        if reason:
            lines.append(f"T {{{out}: {reason}}} {column * 260} {row * 400 - 60} 0 0 0.2 0.2 {{}}")
        column = (column + 1) % 8
        if column == 0:
            row += 1

    for index, (name, polarity, drain, gate, source, width, length) in enumerate(transistors()):
        x = (index % 16) * 130
        y = (index // 16) * 200 + 3400
        count = fingers(width)
        symbol = f"sg13g2_pr/sg13_lv_{polarity}.sym"
        attributes = (f"name={name} l={number(length)}u w={number(width)}u ng={count} m=1 "
                      f"model=sg13_lv_{polarity} spiceprefix=X {junctions(width, count)} "
                      f"format=\"{MOS_FORMAT}\"")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        bulk = "VSS" if polarity == "nmos" else "VDD"
        top, bottom = (drain, source) if polarity == "nmos" else (source, drain)
        lines.append(label(x + 20, y - 30, top, flip=True))
        lines.append(label(x - 20, y, gate))
        lines.append(label(x + 20, y + 30, bottom, flip=True))
        lines.append(label(x + 20, y, bulk, flip=True))

    x = 0
    y = 6000
    side = number(DELAY_CAP_SIDE)
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name=CDELAY model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}")
    lines.append(label(x, y - 30, "LATCHDLY"))
    lines.append(label(x, y + 30, "VSS"))
    lines.append(f"T {{CDELAY: with the 5u pmos sets latch edge to P2D}} {x} {y - 80} 0 0 0.2 0.2 {{}}")
    for index, (net, femto) in enumerate(WIRES.items()):
        x = (index + 1) * 130
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=CW_{net} model=cparasitic C={femto}f spiceprefix=X}}")
        lines.append(label(x, y - 30, net))
        lines.append(label(x, y + 30, "VSS"))
    lines.append(f"T {{estimated clock wiring}} 130 {y - 80} 0 0 0.2 0.2 {{}}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
