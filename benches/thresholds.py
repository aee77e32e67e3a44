import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import thresholds

PERIOD = 39.0625e-9
EDGE = 100e-12
FIRST_RISE = 5e-9
SAMPLE = 10e-9
WARM_UP_CYCLES = 1
ROUNDS = 8
HALF_WIDTH = 0.0375
PROBE_STEP = 0.001
FAR_INPUT = 0.28
COMMON_MODE = 0.6
PRINT_STEP = "1n"
MAXIMUM_STEP = "2n"
FINE_STEPS = ("20p", "200p")

DECK = """quantizer thresholds in test mode, {title}
.include {header}
.include {netlist}
.include {root}/spice/quantizer.spice

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vcm vcm 0 0.6
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn bias

* clock, reset and test mode through 50 ohm
vclk clksource 0 pulse(0 {vdd} {clock_delay:.6e} {edge:.1e} {edge:.1e} {clock_width:.6e} {period:.6e})
rclk clksource clk 50
vrstn rstnsource 0 {vdd}
rrstn rstnsource rstn 50
vtest testsource 0 {vdd}
rtest testsource test 50

xclocks vdd 0 clk rstn test p1 p1b p1e p1eb p2 p2b p2d p2db latch ps psb rst rstb clkgen

* clock loads of the rest of the modulator, the ladder and comparators being in the deck
.include {root}/benches/clock_loads.inc

* one input per cycle, changed in phase 2 after the decision is sampled
vinp inpsource 0 {inp}
rinp inpsource inp 50
vinn innsource 0 {inn}
rinn innsource inn 50

* OTA2 held in reset: output resistance and Ci2 on QP and QN
rqp qp vcm 2k
xcqp qp 0 cparasitic C=210f
rqn qn vcm 2k
xcqn qn 0 cparasitic C=210f

xquantizer vdd 0 qp qn inp inn vrefp vrefn vcm p1 p1b p2d p2db latch test
+ d0 d1 d2 d3 d4 d5 d6 d7 vbp quantizer

* logic inputs of the DWA and their route
xload0 d0 0 cparasitic C=5f
xload1 d1 0 cparasitic C=5f
xload2 d2 0 cparasitic C=5f
xload3 d3 0 cparasitic C=5f
xload4 d4 0 cparasitic C=5f
xload5 d5 0 cparasitic C=5f
xload6 d6 0 cparasitic C=5f
xload7 d7 0 cparasitic C=5f

.control
set num_threads=1
save {vectors}
tran {print_step} {stop:.6e} 0 {maximum_step}
write {raw} {vectors}
.endc
.end
"""

VECTORS = ["v(latch)"] + [f"v(d{k})" for k in range(thresholds.COUNT)]


def latch_edge(cycle):
    """Nominal latch edge of a cycle: CLK falling, which P1E follows within a few gate delays."""
    return FIRST_RISE + cycle * PERIOD + PERIOD / 2


def deck(title, differential, supply, extra_vectors=(), steps=(PRINT_STEP, MAXIMUM_STEP)):
    """Deck text for one transient of one cycle per differential input."""
    cycles = len(differential)
    changes = [0.0] + [latch_edge(k) + SAMPLE for k in range(cycles - 1)]
    inp = [COMMON_MODE + value / 2 for value in differential]
    inn = [COMMON_MODE - value / 2 for value in differential]
    vectors = " ".join(VECTORS + list(extra_vectors))
    return DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vdd=supply, edge=EDGE, period=PERIOD, clock_delay=FIRST_RISE - EDGE / 2,
                       clock_width=PERIOD / 2 - EDGE, inp=thresholds.pwl(changes, inp, EDGE),
                       inn=thresholds.pwl(changes, inn, EDGE), stop=latch_edge(cycles - 1) + SAMPLE + 1e-9,
                       print_step=steps[0], maximum_step=steps[1], raw=f"{title}.raw", vectors=vectors)


def simulate(run, title, differential, supply):
    """One transient, one cycle per differential input; returns D0..D7 of each cycle."""
    # a run that stops on 'timestep too small' is repeated once with the fine steps, which gave the
    # same decisions as the coarse ones on every round compared at tt
    for steps in ((PRINT_STEP, MAXIMUM_STEP), FINE_STEPS):
        path = run / f"{title}.sp"
        path.write_text(deck(title, differential, supply, steps=steps))
        (run / f"{title}.raw").unlink(missing_ok=True)
        with open(run / f"{title}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
        report = (run / f"{title}.log").read_text(errors="replace")
        if result.returncode == 0 and "rror" not in report and "too small" not in report:
            break
        if "too small" not in report or steps == FINE_STEPS:
            raise RuntimeError(f"ngspice failed in {title}, see {run / (title + '.log')}")
        (run / f"{title}.coarse.log").write_text(report)
    edges = [latch_edge(k) for k in range(len(differential))]
    return thresholds.read_decisions(run / f"{title}.raw", [edge + SAMPLE for edge in edges], supply,
                                     latch_windows=[(edge, edge + SAMPLE) for edge in edges])


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    periods = 0

    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), HALF_WIDTH)
    for number in range(ROUNDS):
        guesses = search.guesses()
        rows = simulate(run, f"round{number}", [guesses[0]] * WARM_UP_CYCLES + guesses, supply)
        periods += WARM_UP_CYCLES + len(guesses)
        search.update([rows[WARM_UP_CYCLES + k][k] for k in range(thresholds.COUNT)])
    estimates = search.estimates()

    # each probe follows a cycle at the far opposite input, so a remembered cycle would flip it
    probes, expected = [], []
    for k, value in enumerate(estimates):
        probes += [-FAR_INPUT, value + PROBE_STEP, FAR_INPUT, value - PROBE_STEP]
        expected += [(4 * k + 1, k, True), (4 * k + 3, k, False)]
    rows = simulate(run, "memory", [0.0] * WARM_UP_CYCLES + probes, supply)
    periods += WARM_UP_CYCLES + len(probes)
    for cycle, k, high in expected:
        if rows[WARM_UP_CYCLES + cycle][k] != high:
            raise RuntimeError(f"D{k} remembers the previous cycle at {PROBE_STEP * 1e3:.1f} mV from its threshold")

    cpu_stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_stop.ru_utime + cpu_stop.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)
    errors = thresholds.input_errors(estimates)
    for k, (value, error) in enumerate(zip(estimates, errors)):
        print(f"threshold{k}_pin_mv = {value * 1e3:.3f}")
        print(f"error{k}_mv = {error * 1e3:.3f}")
    print(f"resolution_mv = {search.resolution() / thresholds.KU * 1e3:.3f}")
    print(f"periods = {periods}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_period = {cpu / periods:.3f}")
    print(f"err_max_mv = {thresholds.worst_error(errors) * 1e3:.3f}")


if __name__ == "__main__":
    main()
