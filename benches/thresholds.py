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
* the extracted comparators' wiring fills the default solver's matrix, about seven times its CPU
.option klu
{drive}
xquantizer vdd 0 qp qn inp inn vrefp vrefn vcm p1 p1b p2d p2db latch test
+ d0 d1 d2 d3 d4 d5 d6 d7 vbp quantizer

* one input per cycle, changed in phase 2 after the decision is sampled
vinp inpsource 0 {inp}
rinp inpsource inp 50
vinn innsource 0 {inn}
rinn innsource inn 50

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

# the quantizer inside the modulator's own clock, bias and INT2
FULL_DRIVE = """.include {root}/spice/int2.spice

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

* clock loads of the rest of the modulator, the ladder and comparators being in the deck; INT2's switches
* are in both, which slows the clock lines a little
.include {root}/benches/clock_loads.inc

* INT2 held in reset by test mode drives QP and QN; INT1, also in reset, stands as its output level at VCM
vx1p x1psource 0 0.6
rx1p x1psource x1p 50
vx1n x1nsource 0 0.6
rx1n x1nsource x1n 50
xint2 vdd 0 inp inn x1p x1n vcm qp qn p1 p1b p1e p1eb p2 p2b rst rstb vbp vbpc vbnc vbn int2
"""

# the drawn core alone, its clocks, bias line and OTA2 outputs stood in by the bench
CORE_DRIVE = """
* supplies, and references through 50 ohm like the other inputs
vdd vdd 0 {vdd}
vrefp vrefpsource 0 0.9
rrefp vrefpsource vrefp 50
vrefn vrefnsource 0 0.3
rrefn vrefnsource vrefn 50
vcm vcmsource 0 0.6
rcm vcmsource vcm 50
vtest testsource 0 {vdd}
rtest testsource test 50

* bias line: the bias cell's VBP level below VDD at the corner, its 4.2 kohm output
* resistance and the gates of its own mirrors and OTA2's sources
vbias vdd vbpsource {bias_drop}
rbp vbpsource vbp 4.2k
xlbp vbp vdd cparasitic C=500f

* OTA2 held in reset by test mode; the ladder's test switches keep it off C0
vqp qpsource 0 0.6
rqp qpsource qp 50
vqn qnsource 0 0.6
rqn qnsource qn 50

* clock phases as clkgen drives them at the corner, 200 ohm for its output stages
{clocks}
"""

# clkgen in test mode (clock_phases, period 14): 50% crossings after the CLK rise and 10-90% edges,
# rise then fall, in ns; P1B and P2D fall first in the period
CLOCK_PHASES = {
    "tt": {"p1": (0.803, 0.110, 20.200, 0.219), "p1b": (20.318, 0.146, 0.891, 0.105),
           "p2d": (22.339, 0.142, 0.304, 0.143), "p2db": (0.179, 0.175, 22.239, 0.105),
           "latch": (19.772, 0.119, 22.845, 0.120)},
    "ss_cold": {"p1": (1.280, 0.151, 20.595, 0.290), "p1b": (20.789, 0.209, 1.425, 0.156),
                "p2d": (23.407, 0.214, 0.477, 0.213), "p2db": (0.264, 0.256, 23.243, 0.147),
                "latch": (19.908, 0.178, 24.196, 0.176)},
    "ff_hot": {"p1": (0.557, 0.083, 19.993, 0.182), "p1b": (20.068, 0.107, 0.616, 0.081),
               "p2d": (21.789, 0.099, 0.217, 0.109), "p2db": (0.135, 0.125, 21.723, 0.090),
               "latch": (19.702, 0.084, 22.161, 0.096)},
}
CLOCK_RESISTANCE = 200

# VBP below VDD from the bias cell alone with 20 uA at the corner
BIAS_DROP = {"tt": 0.5075, "ss_cold": 0.5651, "ff_hot": 0.4380}


def clock_sources(corner, supply):
    """One trapezoid per phase line, its 10-90% ramp taken as the whole ramp, each through the driver's resistance."""
    if corner not in CLOCK_PHASES:
        raise ValueError(f"no clock phases for corner {corner!r}")
    lines = []
    for name, (rise, rise_edge, fall, fall_edge) in CLOCK_PHASES[corner].items():
        rise, rise_edge, fall, fall_edge = (value * 1e-9 for value in (rise, rise_edge, fall, fall_edge))
        if rise < fall:
            resting, pulsed, first, first_edge, second, second_edge = 0, supply, rise, rise_edge, fall, fall_edge
        else:
            resting, pulsed, first, first_edge, second, second_edge = supply, 0, fall, fall_edge, rise, rise_edge
        start = FIRST_RISE + first - first_edge / 2
        width = second - first - (first_edge + second_edge) / 2
        lines.append(f"v{name} {name}source 0 pulse({resting} {pulsed} {start:.6e} {first_edge:.4e} {second_edge:.4e} "
                     f"{width:.6e} {PERIOD:.6e})")
        lines.append(f"r{name} {name}source {name} {CLOCK_RESISTANCE}")
    return "\n".join(lines)


VECTORS = ["v(latch)"] + [f"v(d{k})" for k in range(thresholds.COUNT)]


def latch_edge(cycle):
    """Nominal latch edge of a cycle: CLK falling, which P1E follows within a few gate delays."""
    return FIRST_RISE + cycle * PERIOD + PERIOD / 2


def drive(mode, supply):
    """The deck's sources and the cells around the quantizer: the modulator's own ("full") or the bench's ("core")."""
    if mode == "full":
        return FULL_DRIVE.format(root=ROOT, vdd=supply, edge=EDGE, period=PERIOD, clock_delay=FIRST_RISE - EDGE / 2,
                                 clock_width=PERIOD / 2 - EDGE)
    if mode == "core":
        corner = os.environ["SIGNOFF_CORNER"]
        if corner not in BIAS_DROP:
            raise ValueError(f"no bias level for corner {corner!r}")
        return CORE_DRIVE.format(vdd=supply, bias_drop=BIAS_DROP[corner], clocks=clock_sources(corner, supply))
    raise ValueError(f"unknown mode {mode!r}")


def deck(title, differential, supply, extra_vectors=(), steps=(PRINT_STEP, MAXIMUM_STEP), mode="full"):
    """Deck text for one transient of one cycle per differential input."""
    cycles = len(differential)
    changes = [0.0] + [latch_edge(k) + SAMPLE for k in range(cycles - 1)]
    inp = [COMMON_MODE + value / 2 for value in differential]
    inn = [COMMON_MODE - value / 2 for value in differential]
    vectors = " ".join(VECTORS + list(extra_vectors))
    return DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, drive=drive(mode, supply), inp=thresholds.pwl(changes, inp, EDGE),
                       inn=thresholds.pwl(changes, inn, EDGE), stop=latch_edge(cycles - 1) + SAMPLE + 1e-9,
                       print_step=steps[0], maximum_step=steps[1], raw=f"{title}.raw", vectors=vectors)


def simulate(run, title, differential, supply, mode="full"):
    """One transient, one cycle per differential input; returns D0..D7 of each cycle."""
    # a run that stops on 'timestep too small' is repeated once with the fine steps, which gave the
    # same decisions as the coarse ones on every round compared at tt
    for steps in ((PRINT_STEP, MAXIMUM_STEP), FINE_STEPS):
        path = run / f"{title}.sp"
        path.write_text(deck(title, differential, supply, steps=steps, mode=mode))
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


def main(mode):
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    periods = 0

    search = thresholds.Bisection(thresholds.ideal_pin_thresholds(), HALF_WIDTH)
    for number in range(ROUNDS):
        guesses = search.guesses()
        rows = simulate(run, f"round{number}", [guesses[0]] * WARM_UP_CYCLES + guesses, supply, mode)
        periods += WARM_UP_CYCLES + len(guesses)
        search.update([rows[WARM_UP_CYCLES + k][k] for k in range(thresholds.COUNT)])
    estimates = search.estimates()

    # each probe follows a cycle at the far opposite input, so a remembered cycle would flip it
    probes, expected = [], []
    for k, value in enumerate(estimates):
        probes += [-FAR_INPUT, value + PROBE_STEP, FAR_INPUT, value - PROBE_STEP]
        expected += [(4 * k + 1, k, True), (4 * k + 3, k, False)]
    rows = simulate(run, "memory", [0.0] * WARM_UP_CYCLES + probes, supply, mode)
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
    main(sys.argv[1] if len(sys.argv) > 1 else "full")
