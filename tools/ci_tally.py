"""CPU of every ngspice run of a sign-off, summed by configuration and bench, and the most runs at once.

The log has one line a run, "user system elapsed start folder", as /usr/bin/time writes it with
-f "%U %S %e $START $PWD" from a wrapper of ngspice placed ahead of it on PATH, where START is the
wrapper's clock in seconds (date +%s.%N) as the run began.
"""

import collections
import pathlib
import sys


def parse(text):
    """[(CPU seconds, elapsed seconds, start seconds, folder, exit note)]; /usr/bin/time writes the note of
    a run that failed on the line before its times."""
    runs, note = [], ""
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Command exited with non-zero status ", "Command terminated by signal ")):
            if note:
                raise ValueError(f"line {number}: two exit notes without a run between them")
            note = line[len("Command "):]
            continue
        words = line.split(maxsplit=4)
        if len(words) != 5:
            raise ValueError(f"line {number}: expected user, system, elapsed, start and folder: {line!r}")
        try:
            user, system, elapsed, start = (float(word) for word in words[:4])
        except ValueError:
            raise ValueError(f"line {number}: not a time: {line!r}") from None
        runs.append((user + system, elapsed, start, words[4], note))
        note = ""
    if note:
        raise ValueError("the log ends on an exit note without its run")
    if not runs:
        raise ValueError("no run in the log")
    return runs


def place(folder):
    """(configuration, bench, run folder) from a folder under build/signoff/CONFIGURATION/GROUP/BENCH/RUN,
    or ("build", FOLDER, FOLDER) for a run under build/FOLDER, or ("pytest", "tests", folder)."""
    parts = pathlib.PurePosixPath(folder).parts
    for index in range(len(parts) - 1):
        if parts[index] == "build" and parts[index + 1] == "signoff" and len(parts) >= index + 6:
            return parts[index + 2], parts[index + 4], parts[index + 5]
    # runs of the build itself, such as the DWA's d_cosim check, and of the tests
    if any(part.startswith("pytest-of-") for part in parts):
        return "pytest", "tests", folder
    for index in range(len(parts) - 1):
        if parts[index] == "build":
            return "build", parts[index + 1], parts[index + 1]
    raise ValueError(f"neither a sign-off run folder nor a build folder: {folder}")


def tally(runs):
    """{(configuration, bench): [ngspice runs, run folders, CPU seconds, longest run's elapsed seconds,
    runs that exited with an error, longest span of one run folder from its first start to its last end]}"""
    table = collections.defaultdict(lambda: [0, {}, 0.0, 0.0, 0])
    for cpu, elapsed, start, folder, note in runs:
        configuration, bench, run = place(folder)
        entry = table[(configuration, bench)]
        entry[0] += 1
        first, last = entry[1].get(run, (start, start + elapsed))
        entry[1][run] = (min(first, start), max(last, start + elapsed))
        entry[2] += cpu
        entry[3] = max(entry[3], elapsed)
        entry[4] += bool(note)
    return {key: [count, len(spans), cpu, longest, failed, max(last - first for first, last in spans.values())]
            for key, (count, spans, cpu, longest, failed) in table.items()}


def most_at_once(runs):
    """The most runs alive at one instant; a run that ends as another starts does not overlap it."""
    events = sorted([(start, 1) for _, _, start, _, _ in runs] + [(start + elapsed, -1) for _, elapsed, start, _, _ in runs])
    alive = most = 0
    for _, change in events:
        alive += change
        most = max(most, alive)
    return most


def markdown(table):
    lines = ["| configuration | bench | ngspice runs | runs with an error exit | corners and samples | CPU, min "
             "| longest run, min | longest bench run, min |",
             "|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for (configuration, bench), (count, folders, cpu, longest, failed, span) in sorted(table.items(),
                                                                                      key=lambda item: -item[1][2]):
        lines.append(f"| {configuration} | {bench} | {count} | {failed} | {folders} | {cpu / 60:.1f} | {longest / 60:.1f} "
                     f"| {span / 60:.1f} |")
        total += cpu
    lines.append(f"| all | | {sum(entry[0] for entry in table.values())} | {sum(entry[4] for entry in table.values())} "
                 f"| | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main():
    runs = parse(pathlib.Path(sys.argv[1]).read_text())
    print(markdown(tally(runs)))
    print(f"most ngspice runs at once: {most_at_once(runs)}")


if __name__ == "__main__":
    main()
