"""Seconds of every run in a signoff output folder, by bench, from each run's log."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


class RunFolderError(Exception):
    pass


def log_times(logs):
    """Creation and last-write times of each log, as (born, written) pairs.

    signoff opens a run's log once the run holds its core and closes it when the tool ends, so
    the two bound the run. A file system without creation times gives 0, and then the command
    file written just before the log stands in, which adds any wait for a core.
    """
    if not logs:
        return []
    out = subprocess.run(["stat", "-c", "%.9W %.9Y", *map(str, logs)], capture_output=True, text=True)
    lines = out.stdout.split("\n")[:len(logs)]
    if out.returncode != 0 or len(lines) != len(logs):
        raise RunFolderError(f"stat could not read the logs: {out.stderr.strip() or 'no output'}")
    times = []
    for log, line in zip(logs, lines):
        try:
            born, written = (float(word) for word in line.split())
        except ValueError:
            raise RunFolderError(f"{log}: unreadable times {line!r}") from None
        if born <= 0:
            born = Path(str(log) + ".cmd").stat().st_mtime
        times.append((born, written))
    return times


def runs(folder):
    """One (section, bench, point, seconds) for every run under folder.

    A run is a log beside its command file; section is the first folder under the output
    folder (spec, faults), bench the next and point the rest. A log whose own folder (the log's
    name without .log) holds further runs is a nested signoff run and is left out.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RunFolderError(f"{folder} is not a folder")
    commands = sorted(folder.rglob("*.log.cmd"))
    logs = [command.with_name(command.name[:-len(".cmd")]) for command in commands]
    missing = [str(log) for log in logs if not log.is_file()]
    if missing:
        raise RunFolderError(f"a run has a command and no log: {missing[0]}")
    # A fault's nested signoff run logs into NAME/run.log and writes its runs under NAME/run/, so
    # its log spans them all and would count them twice.
    folders = {log.parent for log in logs}
    nested = {log for log in logs
              if any(parent == log.with_suffix("") or log.with_suffix("") in parent.parents
                     for parent in folders)}
    logs = [log for log in logs if log not in nested]
    found = []
    for log, (born, written) in zip(logs, log_times(logs)):
        seconds = written - born
        if seconds < 0:
            raise RunFolderError(f"{log} was last written {-seconds:.1f} s before it was created")
        parts = log.relative_to(folder).parent.parts
        section = parts[0] if parts else "."
        bench = parts[1] if len(parts) > 1 else "."
        point = "/".join(parts[2:]) or "."
        found.append((section, bench, point, seconds))
    return found


def table(found):
    """Rows of (section, bench, runs, seconds, longest seconds, longest point), largest first."""
    groups = defaultdict(list)
    for section, bench, point, seconds in found:
        groups[section, bench].append((seconds, point))
    rows = []
    for (section, bench), items in groups.items():
        longest = max(items)
        rows.append((section, bench, len(items), sum(seconds for seconds, _ in items), *longest))
    return sorted(rows, key=lambda row: (row[0] != "spec", row[0], -row[3]))


def totals(found):
    """For each section, (runs, seconds, longest seconds, its bench and point)."""
    sums = {}
    for section, bench, point, seconds in found:
        runs_so_far, total, longest, where = sums.get(section, (0, 0.0, -1.0, ""))
        if seconds > longest:
            longest, where = seconds, f"{bench}, {point}"
        sums[section] = (runs_so_far + 1, total + seconds, longest, where)
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, for example build/signoff/inseries")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except RunFolderError as error:
        print(f"run_seconds: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"run_seconds: no runs under {args.folder}", file=sys.stderr)
        return 1

    print(f"Runs in {args.folder}, each from its log's creation to its last write (one core a run):")
    print("| Section | Bench | Runs | Seconds | Longest |")
    print("|---|---|---|---|---|")
    for section, bench, count, seconds, longest, point in table(found):
        print(f"| {section} | {bench} | {count} | {seconds:.0f} | {longest:.0f} ({point}) |")
    for section, (count, seconds, longest, where) in sorted(totals(found).items()):
        print(f"{section}: {count} runs, {seconds:.0f} s, longest {longest:.0f} s ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
