"""CPU a run for every bench of a sign-off or sim output folder, from the runs' own logs.

A deck run's log carries ngspice's 'Total elapsed time' (one thread, so close to its CPU time); a command
run's log ends with the bench's '* cpu time' line. A run folder whose log holds neither is listed as unread.
"""

import argparse
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

DECK = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")
COMMAND = re.compile(r"^\* cpu time: ([0-9.]+) s", re.M)


def run_seconds(folder):
    """CPU seconds of one run folder, or None when its log says nothing of it."""
    if (folder / "command.log").is_file():
        found = COMMAND.findall((folder / "command.log").read_text(errors="replace"))
        return float(found[-1]) if found else None
    if (folder / "run.log").is_file():
        found = DECK.findall((folder / "run.log").read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    return None


def collect(root):
    runs, unread = defaultdict(list), defaultdict(list)
    for log in sorted(list(root.rglob("run.log")) + list(root.rglob("command.log"))):
        folder = log.parent
        bench = folder.parent.name
        seconds = run_seconds(folder)
        (runs[bench].append(seconds) if seconds is not None else unread[bench].append(folder.name))
    return runs, unread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="e.g. build/signoff/hamstim")
    args = parser.parse_args(argv)
    runs, unread = collect(args.folder)
    if not runs and not unread:
        sys.exit(f"no run logs under {args.folder}")
    print("| bench | runs | median s | max s | core-minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench in sorted(set(runs) | set(unread)):
        seconds = runs.get(bench, [])
        minutes = sum(seconds) / 60
        total += minutes
        median = f"{statistics.median(seconds):.1f}" if seconds else "-"
        largest = f"{max(seconds):.1f}" if seconds else "-"
        note = f" ({len(unread[bench])} unread)" if unread.get(bench) else ""
        print(f"| {bench} | {len(seconds)}{note} | {median} | {largest} | {minutes:.1f} |")
    print(f"| all | | | | {total:.1f} |")
    if unread:
        sys.exit(1)


if __name__ == "__main__":
    main()
