"""Batch ngspice runs for the command benches, each in its own folder with its own log."""

import re
import subprocess

FAILURE = re.compile(r"\berror\b|singular|timestep too small", re.IGNORECASE)
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)


def _start(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def _check(folder, name, returncode):
    log = folder / f"{name}.log"
    if returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {returncode}), see {log}")
    for line in log.read_text(errors="replace").splitlines():
        # ngspice closes a clean run with '0 error(s)' in some versions
        if FAILURE.search(line) and not re.match(r"\s*0 error\(s\)", line, re.IGNORECASE):
            raise RuntimeError(f"{log}: {line.strip()}")
    raw = folder / f"{name}.raw"
    if not raw.exists():
        raise RuntimeError(f"ngspice wrote no {raw}")
    return raw


def run_all(jobs):
    """Runs every (folder, name, deck text) at once and returns their raw files, in order.

    Every run is waited for before any failure is raised, so no ngspice is left running.
    """
    processes = [_start(folder, name, text) for folder, name, text in jobs]
    codes = [process.wait() for process in processes]
    return [_check(folder, name, code) for (folder, name, _), code in zip(jobs, codes)]


def run(folder, name, text):
    return run_all([(folder, name, text)])[0]


def run_refined(folder, name, decks):
    """Runs the first deck, and each next one only if the run before it stopped on 'timestep too small'.

    Returns the raw file and the index of the deck that went through. The log of a run that stopped is
    kept as NAME.stopN.log; any other failure, or a stop in the last deck, raises.
    """
    for index, text in enumerate(decks):
        try:
            return run(folder, name, text), index
        except RuntimeError:
            log = folder / f"{name}.log"
            report = log.read_text(errors="replace") if log.exists() else ""
            if index == len(decks) - 1 or not TOO_SMALL.search(report):
                raise
            log.replace(folder / f"{name}.stop{index}.log")
    raise ValueError("no deck to run")
