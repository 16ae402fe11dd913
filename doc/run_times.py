"""Minutes of simulation by bench from signoff output folders, for the README's table of CI time."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# signoff writes NAME.log.cmd beside each tool's log when it queues the run, so the log's own birth
# is the run's start and its last write the run's end.


def span(log):
    """(start, end) of a log in seconds since the epoch, from its birth and last write."""
    done = subprocess.run(["stat", "--format=%.6W %.6Y", str(log)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"run_times: stat {log}: {done.stderr.strip()}")
    born, written = map(float, done.stdout.split())
    if born <= 0:
        raise SystemExit(f"run_times: {log}: the file system keeps no birth time, so the run's start is unknown")
    return born, written


def group_of(parts):
    """The bench, or the other check, that a log under an output folder belongs to."""
    prefix = []
    if parts[0] == "faults" and len(parts) > 2:
        prefix, parts = [f"fault {parts[1]}"], parts[2:]
        if parts[0] == "run" and len(parts) > 1:
            parts = parts[1:]
    if len(parts) == 4 and parts[0] == "spec":
        return " ".join(prefix + [parts[1]])
    folder = "/".join(parts[:-1]) or Path(parts[-1]).stem
    return " ".join(prefix + [folder])


def runs(folder):
    """{group: [seconds of each run]} for every tool log under folder; a bench run's post counts with it."""
    found = defaultdict(lambda: defaultdict(float))
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"run_times: {command} has no log beside it; was the run cut short?")

        # A fault's wrapper is a whole signoff run whose own tools' logs are counted below it.
        if "bin/signoff " in command.read_text():
            continue
        born, written = span(log)
        parts = log.relative_to(folder).parts
        group = group_of(parts)
        run = log.parent if "spec" in parts[:-1] else log
        found[group][run] += written - born
    return {group: list(each.values()) for group, each in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_times", description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of signoff run or signoff sim")
    arguments = parser.parse_args(argv)

    rows, totals = [], {}
    for text in arguments.folders:
        folder = Path(text)
        if not (folder / ".signoff").exists():
            raise SystemExit(f"run_times: {folder} is not a signoff output folder")
        found = runs(folder)
        if not found:
            raise SystemExit(f"run_times: {folder} holds no run logs")
        name = folder.as_posix()
        for group, seconds in sorted(found.items(), key=lambda item: -sum(item[1])):
            rows.append((name, group, len(seconds), sum(seconds) / 60, max(seconds) / 60))
        totals[name] = sum(sum(seconds) for seconds in found.values()) / 60

    # Each run is one single-threaded process, so with no more runs than cores its wall time is its
    # CPU time. The flow's OpenROAD steps may use more threads than one.
    print("| Folder | Bench or check | Runs | Minutes | Longest run, minutes |")
    print("|---|---|---|---|---|")
    for name, group, count, minutes, longest in rows:
        print(f"| {name} | {group} | {count} | {minutes:.1f} | {longest:.1f} |")
    for name, minutes in totals.items():
        print(f"| {name} | total | | {minutes:.1f} | |")
    if len(totals) > 1:
        print(f"| all | total | | {sum(totals.values()):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
