import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import edges, latchdelay, rawfile, sta

PERIOD = 39.0625e-9
FIRST_RISE = 100e-9
CYCLES = 6
MEASURED_CYCLES = range(2, 6)
OVERDRIVE = 0.002
REST_LEVEL = 0.3
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

DECK = """comparators at 2 mV behind clkgen, latch edge to D and to P2D
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

vdd vdd 0 pwl(0 0 50n {vdd})
vclk clksource 0 pulse(0 {vdd} {first_rise:.6e} 100p 100p 19.43125n 39.0625n)
rclk clksource clk 50
vrstn rstnsource 0 {vdd}
rrstn rstnsource rstn 50
vtest testsource 0 0
rtest testsource test 50
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn bias

xclocks vdd 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen

.include {root}/benches/clock_loads.inc

* the ladder's switch gates, about 1.3 fF per micron of gate width with the route
xladderp1 p1 0 cparasitic C=35f
xladderp1b p1b 0 cparasitic C=50f
xladderp2d p2d 0 cparasitic C=130f
xladderp2db p2db 0 cparasitic C=130f

* the sign of the overdrive flips in the middle of every phase 1, while the comparators are in reset
vinp inpsource 0 pwl({input_p})
vinn innsource 0 pwl({input_n})
rinp inpsource inp 50
rinn innsource inn 50

{comparators}

.control
set num_threads=1
tran 10p {stop:.6e} 0 20p
write dwa_timing.raw v(p1e) v(p2d) {outputs}
.endc
.end
"""


def overdrive_steps(sign):
    """PWL points of one input, flipping the overdrive at the middle of each phase 1."""
    points = [(0.0, REST_LEVEL + sign * OVERDRIVE / 2)]
    for cycle in range(1, CYCLES):
        flip = FIRST_RISE + cycle * PERIOD + PERIOD / 4
        level = REST_LEVEL + sign * (-1) ** cycle * OVERDRIVE / 2
        points += [(flip, points[-1][1]), (flip + 100e-12, level)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def simulate(run, supply):
    comparators = "\n".join(f"xcomparator{k} vdd 0 inp inn latch d{k} vbp strongarm\nxroute{k} d{k} 0 cparasitic C=5f"
                            for k in range(8))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=supply,
                       first_rise=FIRST_RISE, input_p=overdrive_steps(1), input_n=overdrive_steps(-1),
                       comparators=comparators, stop=FIRST_RISE + CYCLES * PERIOD,
                       outputs=" ".join(f"v(d{k})" for k in range(8)))
    (run / "dwa_timing.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "dwa_timing.sp"], cwd=run, capture_output=True, text=True)
    (run / "dwa_timing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {run / 'dwa_timing.log'}")
    return rawfile.read(run / "dwa_timing.raw")


def logic_delay(run, process):
    if process not in LIBERTY:
        raise SystemExit(f"no standard-cell library for process {process!r}")
    netlist = ROOT / "build" / "dwa" / "dwa_net.v"
    if not netlist.exists():
        raise SystemExit(f"{netlist} is missing: run make dwa")
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[process]
    environment = dict(os.environ, DWA_LIBERTY=str(library), DWA_NETLIST=str(netlist))
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "benches" / "dwa_sta.tcl")],
                            cwd=run, env=environment, capture_output=True, text=True)
    (run / "dwa_sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"sta failed, see {run / 'dwa_sta.log'}")
    return sta.data_arrival_ns(result.stdout)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = simulate(run, supply)
    times = plot["time"]

    # the latch edge is P1E falling; its complement rises there
    latch_edges = edges.crossings(times, plot["v(p1e)"], supply / 2, rising=False)
    measured = [edge for edge in latch_edges
                if any(abs(edge - (FIRST_RISE + (cycle + 0.5) * PERIOD)) < 3e-9 for cycle in MEASURED_CYCLES)]
    if len(measured) != len(MEASURED_CYCLES):
        raise SystemExit(f"found {len(measured)} latch edges in the measured cycles")
    expected = [(edge - 0.5e-9, cycle % 2 == 0) for edge, cycle in zip(measured, MEASURED_CYCLES)]
    early = supply - plot["v(p1e)"]
    comparator = max(max(latchdelay.decision_delays(times, early, plot[f"v(d{k})"], supply, expected))
                     for k in range(8))
    p2d = latchdelay.following_delays(times, measured, plot["v(p2d)"], supply)

    logic = logic_delay(run, os.environ["SIGNOFF_PROCESS"])
    valid = comparator + logic * 1e-9
    print(f"comparator_ns = {comparator * 1e9:.4f}")
    print(f"logic_ns = {logic:.4f}")
    print(f"valid_ns = {valid * 1e9:.4f}")
    print(f"p2d_earliest_ns = {min(p2d) * 1e9:.4f}")
    print(f"p2d_latest_ns = {max(p2d) * 1e9:.4f}")
    print(f"p2d_margin_ns = {(min(p2d) - valid) * 1e9:.4f}")


if __name__ == "__main__":
    main()
