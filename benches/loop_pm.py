#!/usr/bin/env python3
"""Phase margins of OTA1 or OTA2 in their integrators: python3 benches/loop_pm.py int1|int2."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import loopgain, rawfile, settling  # noqa: E402

PERIOD = 39.0625e-9
CYCLES = 16
RESET_CYCLES = 2
HOLD_HENRY = "1e12"

PHASES = ("p1", "p1e", "ps", "p2", "p2d")

# bench-driven phase edges inside one period, ns (rise, fall), for the third configuration only:
# clkgen's P2 to P2D interval (1.1 to 1.7 ns) ends before OTA1's output common mode settles, and the
# frozen state then misses the transient's by more than the 10 mV check, so P2D is held off for 6 ns
PULSED_EDGES = {"p1": (0.5, 19.0), "p1e": (0.5, 18.6), "ps": (0.5, 19.0), "p2": (19.5, 38.5), "p2d": (25.5, 38.5)}
PULSED_THIRD_NS = 25.3

# frozen configurations: phase levels and the sampling instant in the last period, ns
CONFIGURATIONS = {
    "int1": {"phase1": ({"p1", "p1e", "ps"}, 18.4), "third": ({"p2"}, PULSED_THIRD_NS), "phase2": ({"p2", "p2d"}, 38.3)},
    "int2": {"phase1": ({"p1", "p1e", "ps"}, 18.4), "phase2": ({"p2", "p2d"}, 38.3)},
}
LADDER_TAPS = [f"t{polarity}{side}{index}" for polarity in "pn" for index in range(4) for side in "pn"]
OTA = {"int1": ("xint1", "xota1", "x1p", "x1n"), "int2": ("xint2", "xota2", "qp", "qn")}
CM_TOLERANCE = 10e-3


def probed_cells(netlist):
    """The cell netlist with each OTA's outputs and cmfb gate net split for the probes.

    Inside ota1 and ota2 the outputs become OUTPD/OUTND and the sink gates CMG, so the ports and
    the cmfb sense node CMC are joined again only through the bench's probe sources.
    """
    lines = netlist.splitlines()
    result = []
    inside = None
    gates = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1].lower() if fields[1].lower() in ("ota1", "ota2") else None
            if inside:
                gates[inside] = 0
            result.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            inside = None
        if inside and fields and fields[0][0] in "xX":
            nodes = [{"OUTP": "OUTPD", "OUTN": "OUTND"}.get(node.upper(), node) for node in fields[1:]]
            model = next((field for field in fields[1:] if field.startswith("sg13_lv_")), None)
            if model and nodes[1].upper() == "CMC":
                nodes[1] = "CMG"
                gates[inside] += 1
            line = " ".join([fields[0]] + nodes)
        result.append(line)
    for cell in ("ota1", "ota2"):
        if gates.get(cell) != 2:
            raise ValueError(f"{cell}: expected two sinks gated by CMC, found {gates.get(cell)}")
    return "\n".join(result) + "\n"


def phase_source(name, vdd, high, edges=None):
    """A phase and its complement, through 50 ohm; static when edges is None."""
    lines = []
    for suffix, invert in (("", False), ("b", True)):
        node = name + suffix
        if edges is None:
            level = vdd if high != invert else 0.0
            lines.append(f"v{node} {node}src 0 {level}")
        else:
            rise, fall = edges
            low, top = (vdd, 0.0) if invert else (0.0, vdd)
            lines.append(f"v{node} {node}src 0 pulse({low} {top} {rise}n 0.1n 0.1n {fall - rise - 0.1:.3f}n {PERIOD * 1e9}n)")
        lines.append(f"r{node} {node}src {node} 50")
    return lines


def circuit(vdd, phases):
    """Bench around both integrators: supplies, references, inputs, the ladder and the phases."""
    lines = [
        f"vddint1 vddint1 0 {vdd}",
        f"vddint2 vddint2 0 {vdd}",
        f"vddbias vddbias 0 {vdd}",
        f"vddphase vddphase 0 {vdd}",
        "vrefp vrefp 0 0.9",
        "vrefn vrefn 0 0.3",
        "vcm vcm 0 0.6",
        f"vbiassupply biassupply 0 {vdd}",
        "ibias biassupply ibias 20u",
        "rinp vcm inp 50",
        "rinn vcm inn 50",
        "vtest test 0 0",
        f"vselhigh selhigh 0 {vdd}",
        "vsellow sellow 0 0",
    ]
    for index in range(8):
        lines.append(f"rsel{index} {'selhigh' if index < 4 else 'sellow'} sel{index} 50")
    lines += phases
    lines += [
        "xbias vddbias 0 ibias vbp vbpc vbnc vbn bias",
        "xint1 vddint1 0 inp inn vrefp vrefn vcm x1p x1n ps psb p1e p1eb p2 p2b p2d p1 p1b rst rstb",
        "+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbpc vbnc vbn int1",
        "xint2 vddint2 0 inp inn x1p x1n vcm qp qn p1 p1b p1e p1eb p2 p2b rst rstb vbp vbpc vbnc vbn int2",
        # the ladder loads OTA2 in phase 1; the comparators' inputs are left out
        "xladder vddint2 0 qp qn inp inn vrefp vrefn vcm p1 p1b p2d p2db test " + " ".join(LADDER_TAPS) + " qladder",
    ]
    return lines


def probes(excite):
    """Tian probes of both OTAs; only the OTA named by excite carries AC."""
    lines = []
    for block, (top, ota, outp, outn) in OTA.items():
        live = block == excite
        prefix = f"{top}.{ota}"
        lines += [
            f"vdmp{block} {outp} {prefix}.outpd dc 0 ac 0",
            f"vdmn{block} {outn} {prefix}.outnd dc 0 ac 0 180",
            f"vcmg{block} {prefix}.cmg {prefix}.cmc dc 0 ac 0",
        ]
        if live:
            lines += [
                f"idmp{block} 0 {outp} dc 0 ac 0",
                f"idmn{block} 0 {outn} dc 0 ac 0 180",
                f"icmg{block} 0 {prefix}.cmg dc 0 ac 0",
            ]
    return lines


def held_pairs():
    """Capacitors whose charge the frozen phases keep: (name, plate a, plate b)."""
    pairs = []
    for block, (top, ota, outp, outn) in OTA.items():
        prefix = f"{top}.{ota}"
        pairs += [(f"ci{block}p", outp, f"{top}.sump"), (f"ci{block}n", outn, f"{top}.sumn"),
                  (f"cc{block}p", f"{prefix}.outpd", f"{prefix}.cmc"),
                  (f"cc{block}n", f"{prefix}.outnd", f"{prefix}.cmc")]
    return pairs


def floating_plates():
    """Dac bottom plates, which float between the end of phase 1 and P2D, and the ladder taps,
    which float once the ladder reset opens."""
    return [f"xint1.xunit{index}.{plate}" for index in range(8) for plate in ("botp", "botn")] + LADDER_TAPS


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|singular|timestep too small", line, re.IGNORECASE):
            if "error(s)" not in line.lower() or not line.strip().startswith("0"):
                raise RuntimeError(f"{folder / name}.log: {line.strip()}")
    return folder / f"{name}.raw"


def deck(title, header, cells, body, control):
    return "\n".join([title, f".include {header}", f".include {cells}", f".include {ROOT}/spice/int1.spice",
                      f".include {ROOT}/spice/int2.spice"] + body + [".control", "set num_threads=1"] + control
                     + [".endc", ".end", ""])


def transient(work, header, cells, vdd, pulsed=False):
    half = PERIOD * 1e9 / 2
    reset_end = RESET_CYCLES * PERIOD * 1e9 + 5
    if pulsed:
        phases = []
        for name, (rise, fall) in PULSED_EDGES.items():
            phases += phase_source(name, vdd, True, (rise, fall))
        reset_end = RESET_CYCLES * PERIOD * 1e9
        phases += [f"vrst rstsrc 0 pwl(0 {vdd} {reset_end}n {vdd} {reset_end + 0.1}n 0)", "rrst rstsrc rst 50",
                   f"vrstb rstbsrc 0 pwl(0 0 {reset_end}n 0 {reset_end + 0.1}n {vdd})", "rrstb rstbsrc rstb 50"]
    else:
        phases = [f"vclk clksrc 0 pulse(0 {vdd} 0 0.1n 0.1n {half - 0.1:.4f}n {PERIOD * 1e9}n)", "rclk clksrc clk 50",
                  f"vrstn rstnsrc 0 pwl(0 0 {reset_end}n 0 {reset_end + 0.1}n {vdd})", "rrstn rstnsrc rstn 50",
                  "xclocks vddphase 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen"]
    nodes = sorted({node for _, a, b in held_pairs() for node in (a, b)} | set(floating_plates()) | {"p2", "p2d"})
    # with the extracted ladder the default solver found no starting point for the pulsed deck at ss_cold,
    # and KLU none for the clkgen deck at ff, -40 C, so each deck keeps the solver that starts it everywhere
    body = circuit(vdd, phases) + probes(None) + [".option klu"] * pulsed
    saved = " ".join(f"v({node})" for node in nodes)
    supplies = "i(vddint1) i(vddint2) i(vddbias) i(vbiassupply)"
    control = [f"save {saved} {supplies}", f"tran 20p {CYCLES * PERIOD * 1e9:.4f}n 0 50p", "rusage totiter cputime",
               f"write transient.raw {saved} {supplies}"]
    folder = "transient_pulsed" if pulsed else "transient"
    raw = run(work / folder, "transient", deck("loop bench: clocked start-up", header, cells, body, control))
    return rawfile.read(raw), nodes


def sample(plot, nodes, instant):
    times = plot["time"]
    if times[-1] < instant:
        raise ValueError(f"transient ends at {times[-1]:.4g} s, before {instant:.4g} s")
    return {node: float(np.interp(instant, times, plot[f"v({node})"])) for node in nodes}


def frozen(work, header, cells, vdd, block, configuration, levels, state):
    phases = []
    for name in PHASES:
        phases += phase_source(name, vdd, name in levels)
    phases += phase_source("rst", vdd, False)
    body = circuit(vdd, phases) + probes(block)
    for name, a, b in held_pairs():
        body += [f"lhold{name} {a} hold{name} {HOLD_HENRY}", f"vhold{name} hold{name} {b} {state[a] - state[b]:.9f}"]
    for index, node in enumerate(floating_plates()):
        body += [f"lholdplate{index} {node} holdplate{index} {HOLD_HENRY}",
                 f"vholdplate{index} holdplate{index} 0 {state[node]:.9f}"]
    top, ota, outp, outn = OTA[block]
    prefix = f"{top}.{ota}"
    vectors = (f"v({outp}) v({outn}) v({prefix}.outpd) v({prefix}.outnd) v({prefix}.cmg) v({prefix}.cmc) "
               f"v({top}.sump) v({top}.sumn) i(vdmp{block}) i(vdmn{block}) i(vcmg{block})")
    sweep = "ac dec 40 1k 20g"
    excitations = [
        [f"alter @vdmp{block}[acmag] = 0.5", f"alter @vdmn{block}[acmag] = 0.5"],
        [f"alter @vdmp{block}[acmag] = 0", f"alter @vdmn{block}[acmag] = 0",
         f"alter @idmp{block}[acmag] = 1", f"alter @idmn{block}[acmag] = 1"],
        [f"alter @idmp{block}[acmag] = 0", f"alter @idmn{block}[acmag] = 0", f"alter @vcmg{block}[acmag] = 1"],
        [f"alter @vcmg{block}[acmag] = 0", f"alter @icmg{block}[acmag] = 1"],
    ]
    control = [f"save {vectors}", "op", f"write operating.raw v({outp}) v({outn}) v({prefix}.cmc)",
               "set appendwrite"]
    for step in excitations:
        control += step + [sweep, f"write loop.raw {vectors}"]
    folder = work / f"{block}_{configuration}"
    run(folder, "loop", deck(f"loop bench: {block} frozen in {configuration}", header, cells, body, control))
    return rawfile.read(folder / "operating.raw"), rawfile.read_plots(folder / "loop.raw")


def figures(block, plots):
    top, ota, outp, outn = OTA[block]
    prefix = f"{top}.{ota}"
    if len(plots) != 4:
        raise ValueError(f"{len(plots)} AC plots, expected 4")
    voltage_dm, current_dm, voltage_cm, current_cm = plots
    frequency = voltage_dm["frequency"].real

    def difference(plot, a, b):
        return plot[f"v({a})"] - plot[f"v({b})"]

    # each probe source has its + side on the loaded node, so the driver current is -i(probe)
    dm = loopgain.probe_loop_gain(difference(voltage_dm, outp, outn),
                                  difference(voltage_dm, f"{prefix}.outpd", f"{prefix}.outnd"),
                                  -(current_dm[f"i(vdmp{block})"] - current_dm[f"i(vdmn{block})"]), 2.0)
    cm = loopgain.probe_loop_gain(voltage_cm[f"v({prefix}.cmg)"], voltage_cm[f"v({prefix}.cmc)"],
                                  -current_cm[f"i(vcmg{block})"], 1.0)
    pm_dm, f_dm = loopgain.phase_margin(frequency, dm)
    pm_cm, f_cm = loopgain.phase_margin(frequency, cm)

    # open-loop gain in place: T over the feedback factor from the loaded output to the inputs (INP is SUMN)
    beta = difference(voltage_dm, f"{top}.sumn", f"{top}.sump") / difference(voltage_dm, outp, outn)
    gain = dm / beta
    return {"pm_dm_deg": pm_dm, "f_dm_mhz": f_dm / 1e6, "pm_cm_deg": pm_cm, "f_cm_mhz": f_cm / 1e6,
            "loop_dc_db": 20 * np.log10(abs(dm[0])), "gain_db": 20 * np.log10(abs(gain[0])),
            "beta": abs(beta[0]),
            "gbw_mhz": loopgain.unity_frequency(frequency, gain) / 1e6}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CONFIGURATIONS:
        raise SystemExit("usage: loop_pm.py int1|int2")
    block = sys.argv[1]
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = work / "cells_probed.spice"
    cells.write_text(probed_cells(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    plot, nodes = transient(work, header, cells, vdd)
    last = (CYCLES - 1) * PERIOD
    tail = plot["time"] >= last - 4 * PERIOD
    for name, source in (("int1", "vddint1"), ("int2", "vddint2"), ("bias", "vddbias")):
        print(f"idle_{name}_ua = {-np.mean(plot[f'i({source})'][tail]) * 1e6:.2f}")
    print(f"idle_ibias_ua = {-np.mean(plot['i(vbiassupply)'][tail]) * 1e6:.2f}")

    times = plot["time"]
    p2_rise = settling.crossing(times, plot["v(p2)"], vdd / 2, rising=True, after=last)
    p2d_rise = settling.crossing(times, plot["v(p2d)"], vdd / 2, rising=True, after=last)
    if not p2_rise < p2d_rise < last + PERIOD:
        raise RuntimeError("P2 and P2D out of order in the last period")
    print(f"p2_to_p2d_ns = {(p2d_rise - p2_rise) * 1e9:.3f}")
    pulsed = transient(work, header, cells, vdd, pulsed=True)[0] if "third" in CONFIGURATIONS[block] else None

    top, ota, outp, outn = OTA[block]
    results = {}
    for configuration, (levels, instant_ns) in CONFIGURATIONS[block].items():
        source = pulsed if configuration == "third" else plot
        state = sample(source, nodes, last + instant_ns * 1e-9)
        operating, plots = frozen(work, header, cells, vdd, block, configuration, levels, state)
        cm_tran = (state[outp] + state[outn]) / 2
        cm_ac = float((operating[f"v({outp})"][0] + operating[f"v({outn})"][0]) / 2)
        if abs(cm_ac - cm_tran) > CM_TOLERANCE:
            raise RuntimeError(f"{configuration}: AC output CM {cm_ac:.4f} V against {cm_tran:.4f} V in the transient")
        values = figures(block, plots)
        values["out_cm_v"] = cm_ac
        values["out_dm_mv"] = (state[outp] - state[outn]) * 1e3
        for key, value in values.items():
            print(f"{configuration}_{key} = {value:.3f}")
        results[configuration] = values

    for figure in ("pm_dm_deg", "pm_cm_deg"):
        name, value = loopgain.worst({configuration: values[figure] for configuration, values in results.items()})
        print(f"worst {figure} in {name}")
        print(f"{figure} = {value:.2f}")


if __name__ == "__main__":
    main()
