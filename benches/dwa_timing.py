import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import thresholds as bench
from texladq import edges, ladder, latchdelay, rawfile, sta, thresholds

OVERDRIVE = 0.002
OVERDRIVE_TOLERANCE = 0.2
HALF_WIDTH = 0.02
ROUNDS = 8
TIMING_STEPS = ("10p", "50p")
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def comparator_nodes(k):
    """Ladder nodes (plus, minus) at the inputs of the comparator that drives Dk."""
    if k >= 4:
        return f"v(xquantizer.tpp{k - 4})", f"v(xquantizer.tpn{k - 4})"
    return f"v(xquantizer.tnp{3 - k})", f"v(xquantizer.tnn{3 - k})"


def pin_overdrives():
    """Pin overdrive that gives OVERDRIVE across each comparator's inputs, from the ladder's node gains."""
    alpha, _ = ladder.node_gains(ladder.GRID, [shunt * ladder.GRID[0] for shunt in ladder.GRID_SHUNTS])
    gains = [alpha[3 - k] if k < 4 else alpha[k - 4] for k in range(thresholds.COUNT)]
    return [OVERDRIVE / gain for gain in gains]


def run_timing(run, title, differential, supply, vectors):
    path = run / f"{title}.sp"
    path.write_text(bench.deck(title, differential, supply, extra_vectors=vectors, steps=TIMING_STEPS))
    with open(run / f"{title}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    report = (run / f"{title}.log").read_text(errors="replace")
    if result.returncode != 0 or "rror" in report or "too small" in report:
        raise SystemExit(f"ngspice failed in {title}, see {run / (title + '.log')}")
    return rawfile.read(run / f"{title}.raw")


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
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # thresholds by bisection in test mode, as the thresholds bench reads them
    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), HALF_WIDTH)
    for number in range(ROUNDS):
        guesses = search.guesses()
        rows = bench.simulate(run, f"round{number}", [guesses[0]] * bench.WARM_UP_CYCLES + guesses, supply)
        search.update([rows[bench.WARM_UP_CYCLES + k][k] for k in range(thresholds.COUNT)])
    estimates = search.estimates()

    # two cycles a comparator, just above and just below its threshold; Dk is low before the first
    overdrives = pin_overdrives()
    differential = [-bench.FAR_INPUT]
    for value, step in zip(estimates, overdrives):
        differential += [value + step, value - step]
    nodes = [name for k in range(thresholds.COUNT) for name in comparator_nodes(k)]
    plot = run_timing(run, "timing", differential, supply, ["v(p1e)", "v(p2d)"] + nodes)
    times = plot["time"]

    nominal = [bench.latch_edge(cycle) for cycle in range(len(differential))]
    latch_edges = edges.crossings(times, plot["v(p1e)"], supply / 2, rising=False)
    measured = []
    for when in nominal:
        near = latch_edges[np.abs(latch_edges - when) < 3e-9]
        if len(near) != 1:
            raise SystemExit(f"found {len(near)} latch edges near {when:.4g} s")
        measured.append(float(near[0]))

    early = supply - plot["v(p1e)"]
    delays, overdrives = [], []
    for k in range(thresholds.COUNT):
        above, below = measured[1 + 2 * k], measured[2 + 2 * k]
        delays += latchdelay.decision_delays(times, early, plot[f"v(d{k})"], supply,
                                             [(above - 0.5e-9, True), (below - 0.5e-9, False)])
        plus, minus = comparator_nodes(k)
        overdrives.append(latchdelay.overdrive(times, plot[plus] - plot[minus], above, below))
    try:
        low, high = latchdelay.check_overdrives(overdrives, OVERDRIVE, OVERDRIVE_TOLERANCE)
    except ValueError as error:
        raise SystemExit(f"at the comparators' inputs: {error}")
    comparator = max(delays)
    p2d = latchdelay.following_delays(times, measured[1:], plot["v(p2d)"], supply)

    logic = logic_delay(run, os.environ["SIGNOFF_PROCESS"])
    valid = comparator + logic * 1e-9
    cpu_stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"overdrive_min_mv = {low * 1e3:.3f}")
    print(f"overdrive_max_mv = {high * 1e3:.3f}")
    print(f"comparator_ns = {comparator * 1e9:.4f}")
    print(f"logic_ns = {logic:.4f}")
    print(f"p2d_earliest_ns = {min(p2d) * 1e9:.4f}")
    print(f"p2d_latest_ns = {max(p2d) * 1e9:.4f}")
    print(f"p2d_margin_ns = {(min(p2d) - valid) * 1e9:.4f}")
    print(f"cpu_s = {(cpu_stop.ru_utime + cpu_stop.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime):.1f}")
    print(f"valid_ns = {valid * 1e9:.4f}")


if __name__ == "__main__":
    main()
