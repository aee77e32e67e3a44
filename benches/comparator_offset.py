import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from texladq import ladder, offset, rawfile, thresholds

REST_LEVEL = 0.3
HALF_WIDTH = 0.02
ROUNDS = 13
LATCH_RISE = 3e-9
SAMPLE = 8e-9
GAIN_STEP = 0.002

# device, polarity (None for the rppd load), group, kinds
DEVICES = [
    ("MPINP", "pmos", "preamplifier input pair", offset.KINDS),
    ("RPM", None, "preamplifier loads", ("r",)),
    ("MINP", "pmos", "latch input pair", offset.KINDS),
    ("MXP", "pmos", "latch cross-coupled pmos", offset.KINDS),
    ("MNP", "nmos", "latch cross-coupled nmos", offset.KINDS),
    ("MRP", "nmos", "latch output reset", ("vt",)),
]

# sheet resistance mismatch of rppd, per um2 of area (kit model smm_rsh, checked against 12 seeded samples)
RPPD_MISMATCH = 0.015

DECK = """comparator offset, one-sigma sensitivity of each device
.include {header}
.include {netlist}
.option klu
{copies}

vdd vdd 0 {vdd}
vbiassupply biassupply 0 {vdd}
ibias biassupply ibias 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn bias

vlatchsource latchsource 0 pulse(0 {vdd} {latch_rise:.3e} 100p 100p 10n 20n)
rlatch latchsource latch 50

{instances}

.control
set num_threads=1
tran 10p {stop:.3e} 0 20p
write {raw} v(latch) {vectors}
.endc
.end
"""


def strongarm_text(netlist):
    match = re.search(r"^\.subckt strongarm .*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SystemExit("no strongarm subcircuit in the netlist")
    return match.group(0)


def size(line, key):
    for field in line.split():
        if field.startswith(f"{key}="):
            return offset.value(field.split("=", 1)[1])
    raise SystemExit(f"no {key}= in {line}")


def copies(subcircuit, parameters):
    """(label, group, kind, subcircuit text) of the nominal cell and of every one-sigma copy.

    An extracted cell names its devices by number and splits them into fingers, so it gets the
    nominal copy alone and the bench gives its systematic offset only.
    """
    result = [("nominal", None, None, subcircuit)]
    lines = {line.split()[0][1:].upper(): line for line in subcircuit.splitlines() if line.upper().startswith("X")}
    if not all(device in lines for device, _, _, _ in DEVICES):
        return result
    for device, polarity, group, kinds in DEVICES:
        line = lines[device]
        if polarity is None:
            sigmas = {"r": RPPD_MISMATCH / (size(line, "w") * size(line, "l") * 1e12) ** 0.5}
        else:
            sigmas = offset.mos_sigmas(parameters, polarity, size(line, "w"), size(line, "l"))
        for kind in kinds:
            result.append((f"{device.lower()}_{kind}", group, kind, offset.perturb(subcircuit, device, kind, sigmas[kind])))
    return result


def write_deck(run, title, cells, inputs, supply, extra_vectors=()):
    texts, instances, vectors = [], [], []
    for index, (label, _, _, text) in enumerate(cells):
        texts.append(re.sub(r"^\.subckt strongarm", f".subckt strongarm_{label}", text, flags=re.IGNORECASE))
        plus, minus = REST_LEVEL + inputs[index] / 2, REST_LEVEL - inputs[index] / 2
        instances.append(f"vp{index} inp{index} 0 {plus:.7f}\nvn{index} inn{index} 0 {minus:.7f}\n"
                         f"xc{index} vdd 0 inp{index} inn{index} latch d{index} vbp strongarm_{label}\n"
                         f"xload{index} d{index} 0 cparasitic C=5f")
        vectors.append(f"v(d{index})")
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       copies="\n".join(texts), vdd=supply, latch_rise=LATCH_RISE, instances="\n".join(instances),
                       stop=SAMPLE + 0.5e-9, raw=f"{title}.raw", vectors=" ".join(vectors + list(extra_vectors)))
    (run / f"{title}.sp").write_text(deck)
    (run / f"{title}.raw").unlink(missing_ok=True)
    with open(run / f"{title}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    report = (run / f"{title}.log").read_text(errors="replace")
    if result.returncode != 0 or "rror" in report:
        raise SystemExit(f"ngspice failed in {title}, see {run / (title + '.log')}")
    return run / f"{title}.raw"


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    parameters = offset.read_mismatch_parameters(library.read_text())
    cells = copies(strongarm_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()), parameters)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # preamplifier gain, from the nominal cell before the latch edge
    nominal = [cells[0], cells[0]]
    path = write_deck(run, "gain", nominal, [GAIN_STEP / 2, -GAIN_STEP / 2], supply,
                      ["v(xc0.ap)", "v(xc0.am)", "v(xc1.ap)", "v(xc1.am)"])
    plot = rawfile.read(path)
    before = LATCH_RISE - 0.2e-9
    level = {name: float(np.interp(before, plot["time"], plot[name]))
             for name in ("v(xc0.ap)", "v(xc0.am)", "v(xc1.ap)", "v(xc1.am)")}
    gain = ((level["v(xc0.ap)"] - level["v(xc0.am)"]) - (level["v(xc1.ap)"] - level["v(xc1.am)"])) / GAIN_STEP
    if not np.isfinite(gain) or gain <= 0:
        raise SystemExit(f"preamplifier gain {gain} is not positive")

    # bisection of every copy's offset
    search = thresholds.Bisection([0.0] * len(cells), HALF_WIDTH)
    for number in range(ROUNDS):
        path = write_deck(run, f"round{number}", cells, search.guesses(), supply)
        rows = thresholds.read_decisions(path, [SAMPLE], supply, names=[f"v(d{k})" for k in range(len(cells))],
                                         latch_windows=[(0.0, SAMPLE)])
        search.update(rows[0])
    estimates = search.estimates()

    shifts = {(group, kind): estimates[index] - estimates[0]
              for index, (_, group, kind, _) in enumerate(cells) if group is not None}
    cpu_stop = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"gain = {gain:.3f}")
    print(f"nominal_offset_mv = {estimates[0] * 1e3:.4f}")
    print(f"resolution_mv = {search.resolution() * 1e3:.4f}")
    print(f"cpu_s = {(cpu_stop.ru_utime + cpu_stop.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime):.1f}")
    if not shifts:
        return
    groups = offset.group_sigmas(shifts)
    sigma = offset.total_sigma(groups)
    for (group, kind), shift in shifts.items():
        print(f"shift_{group.replace(' ', '_').replace('-', '_')}_{kind}_mv = {shift * 1e3:.4f}")
    for group, value in groups.items():
        print(f"sigma_{group.replace(' ', '_').replace('-', '_')}_mv = {value * 1e3:.4f}")
    alpha, _ = ladder.node_gains(ladder.GRID, [shunt * ladder.GRID[0] for shunt in ladder.GRID_SHUNTS])
    for j, node_gain in enumerate(alpha):
        factor = 1 / (ladder.KU * node_gain)
        print(f"factor{j} = {factor:.3f}")
        print(f"sigma_input{j}_mv = {sigma * factor * 1e3:.3f}")
    print(f"sigma_mv = {sigma * 1e3:.4f}")


if __name__ == "__main__":
    main()
