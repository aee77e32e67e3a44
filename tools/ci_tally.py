"""CPU of every ngspice run of a sign-off, summed by configuration and bench.

The log has one line a run, "user system elapsed folder", as /usr/bin/time writes it with
-f "%U %S %e $PWD" from a wrapper of ngspice placed ahead of it on PATH.
"""

import collections
import pathlib
import sys


def parse(text):
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=3)
        if len(words) != 4:
            raise ValueError(f"line {number}: expected user, system, elapsed and folder: {line!r}")
        try:
            user, system, elapsed = (float(word) for word in words[:3])
        except ValueError:
            raise ValueError(f"line {number}: not a time: {line!r}") from None
        runs.append((user + system, elapsed, words[3]))
    if not runs:
        raise ValueError("no run in the log")
    return runs


def place(folder):
    """(configuration, bench, run folder) from a folder under build/signoff/CONFIGURATION/GROUP/BENCH/RUN."""
    parts = pathlib.PurePosixPath(folder).parts
    for index in range(len(parts) - 1):
        if parts[index] == "build" and parts[index + 1] == "signoff" and len(parts) >= index + 6:
            return parts[index + 2], parts[index + 4], parts[index + 5]
    raise ValueError(f"not a sign-off run folder: {folder}")


def tally(runs):
    """{(configuration, bench): [ngspice runs, run folders, CPU seconds, longest run's elapsed seconds]}"""
    table = collections.defaultdict(lambda: [0, set(), 0.0, 0.0])
    for cpu, elapsed, folder in runs:
        configuration, bench, run = place(folder)
        entry = table[(configuration, bench)]
        entry[0] += 1
        entry[1].add(run)
        entry[2] += cpu
        entry[3] = max(entry[3], elapsed)
    return {key: [count, len(folders), cpu, longest] for key, (count, folders, cpu, longest) in table.items()}


def markdown(table):
    lines = ["| configuration | bench | ngspice runs | corners and samples | CPU, min | longest run, min |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for (configuration, bench), (count, folders, cpu, longest) in sorted(table.items(), key=lambda item: -item[1][2]):
        lines.append(f"| {configuration} | {bench} | {count} | {folders} | {cpu / 60:.1f} | {longest / 60:.1f} |")
        total += cpu
    lines.append(f"| all | | {sum(entry[0] for entry in table.values())} | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main():
    print(markdown(tally(parse(pathlib.Path(sys.argv[1]).read_text()))))


if __name__ == "__main__":
    main()
