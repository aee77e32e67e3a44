import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from texladq import rawfile, thresholds

PERIOD = 39.06e-9
EDGE = 100e-12
FIRST_CYCLE = 10e-9
P1_RISE = 0.3e-9
P1_FALL = 19.53e-9
LATCH_RISE = 19.13e-9
P2D_RISE = LATCH_RISE + 4.0e-9
LATCH_FALL = P2D_RISE + 1.0e-9
SAMPLE = 28e-9
INPUT_CHANGE = 31e-9
WARM_UP_CYCLES = 1
ROUNDS = 8
HALF_WIDTH = 0.0375
PROBE_STEP = 0.001
FAR_INPUT = 0.28
COMMON_MODE = 0.6

DECK = """quantizer thresholds in test mode, {title}
.include {header}
.include {netlist}
.include {root}/spice/quantizer.spice
.option method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vcm vcm 0 0.6

* phases through 50 ohm: reset before the first cycle, then P1, latch edge, P2D
vp1 p1source 0 {p1}
rp1 p1source p1 50
vp1b p1bsource 0 {p1b}
rp1b p1bsource p1b 50
vp2d p2dsource 0 {p2d}
rp2d p2dsource p2d 50
vp2db p2dbsource 0 {p2db}
rp2db p2dbsource p2db 50
vlatch latchsource 0 {latch}
rlatch latchsource latch 50
vtest testsource 0 {vdd}
rtest testsource test 50

* one input per cycle, changed while the ladder is in reset
vinp inpsource 0 {inp}
rinp inpsource inp 50
vinn innsource 0 {inn}
rinn innsource inn 50

* OTA2 held in reset stands in for the loop: output resistance and Ci2 on QP and QN
rqp qp vcm 2k
xcqp qp 0 cparasitic C=210f
rqn qn vcm 2k
xcqn qn 0 cparasitic C=210f

xquantizer vdd 0 qp qn inp inn vrefp vrefn vcm p1 p1b p2d p2db latch test
+ d0 d1 d2 d3 d4 d5 d6 d7 quantizer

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
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
tran 20p {stop:.6e} 0 200p
write {raw} v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
.endc
.end
"""


def pulse(low, high, delay, width, polarity):
    """Periodic phase with its first crossing near delay and `width` between crossings."""
    first, second = (low, high) if polarity else (high, low)
    return f"pulse({first} {second} {delay - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} {width - EDGE:.6e} {PERIOD:.6e})"


def phases(supply):
    p1 = pulse(0, supply, FIRST_CYCLE + P1_RISE, P1_FALL - P1_RISE, True)
    p1b = pulse(0, supply, FIRST_CYCLE + P1_RISE, P1_FALL - P1_RISE, False)
    # P2D starts high, so the ladder is in reset before the first phase 1
    p2d = pulse(0, supply, FIRST_CYCLE, P2D_RISE, False)
    p2db = pulse(0, supply, FIRST_CYCLE, P2D_RISE, True)
    latch = pulse(0, supply, FIRST_CYCLE + LATCH_RISE, LATCH_FALL - LATCH_RISE, True)
    return {"p1": p1, "p1b": p1b, "p2d": p2d, "p2db": p2db, "latch": latch}


def simulate(run, title, differential, supply):
    """One transient, one cycle per differential input; returns D0..D7 of each cycle."""
    starts = [FIRST_CYCLE + k * PERIOD for k in range(len(differential))]
    changes = [0.0] + [start + INPUT_CHANGE for start in starts[:-1]]
    inp = [COMMON_MODE + value / 2 for value in differential]
    inn = [COMMON_MODE - value / 2 for value in differential]
    stop = starts[-1] + SAMPLE + 1e-9
    raw = f"{title}.raw"
    text = DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vdd=supply, inp=thresholds.pwl(changes, inp, EDGE),
                       inn=thresholds.pwl(changes, inn, EDGE), stop=stop, raw=raw, **phases(supply))
    deck = run / f"{title}.sp"
    deck.write_text(text)
    (run / raw).unlink(missing_ok=True)
    with open(run / f"{title}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    report = (run / f"{title}.log").read_text(errors="replace")
    if result.returncode != 0 or "rror" in report or "too small" in report:
        raise RuntimeError(f"ngspice failed in {title}, see {run / (title + '.log')}")
    return thresholds.read_decisions(run / raw, [start + SAMPLE for start in starts], supply)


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
    print(f"cpu_s_per_period = {cpu / periods:.3f}")
    print(f"err_max_mv = {thresholds.worst_error(errors) * 1e3:.3f}")


if __name__ == "__main__":
    main()
