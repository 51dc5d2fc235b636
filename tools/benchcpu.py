"""CPU a run for every bench of a sign-off or sim output folder, from the runs' own logs.

A deck run's log carries ngspice's 'Total elapsed time' (one thread, so close to its CPU time); a command
run's log ends with the bench's '* cpu time' line. A run folder whose log holds neither is listed as unread.
"""

import argparse
import itertools
import re
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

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


def load(config):
    """The configuration with its included files merged, lists of tables joined."""
    table = tomllib.loads(config.read_text())
    for name in [table.pop("include")] if isinstance(table.get("include"), str) else table.pop("include", []):
        for key, value in load(ROOT / name).items():
            if isinstance(value, list) and isinstance(table.get(key), list):
                table[key] = value + table[key]
            else:
                table.setdefault(key, value)
    return table


def planned_runs(config):
    """{bench: number of distinct runs} of a whole sign-off: corners x samples x 'at' points over its rows,
    shared between rows that ask for the same run, then every fault's reruns of its row at every corner."""
    table = load(config)
    corners = [corner["name"] for corner in table["corner"]]
    rows = {row["name"]: row for row in table["spec"]}

    def runs(row):
        bench = row["figure"].split(".")[0]
        names = sorted((row.get("at") or {}).items())
        points = itertools.product(*[value if isinstance(value, list) else [value] for _, value in names])
        points = [tuple(zip([name for name, _ in names], point)) for point in points]
        samples = range(1, row.get("samples", 0) + 1) if row.get("samples") else [None]
        return bench, {(corner, sample, point) for corner in row.get("corners", corners) for sample in samples
                       for point in points}

    distinct = defaultdict(set)
    for row in rows.values():
        bench, keys = runs(row)
        distinct[bench] |= keys
    counts = {bench: len(keys) for bench, keys in distinct.items()}
    for fault in table.get("fault", []):
        target = fault.get("fails", "")
        if target.startswith("spec:"):
            bench, keys = runs(rows[target.split(":")[1]])
            counts[f"{bench} (fault reruns)"] = counts.get(f"{bench} (fault reruns)", 0) + len(keys)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, nargs="?", help="e.g. build/signoff/hamstim")
    parser.add_argument("--runs", type=Path, metavar="CONFIG", help="print the runs of a whole sign-off instead")
    args = parser.parse_args(argv)
    if args.runs:
        for bench, count in sorted(planned_runs(args.runs).items()):
            print(f"{bench}: {count}")
        return
    runs, unread = collect(args.folder)
    if not runs and not unread:
        sys.exit(f"no run logs under {args.folder}")
    print("| bench | runs | median s | max s | core-minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench in sorted(set(runs) | set(unread)):
        seconds = runs.get(bench, [])
        note = f" ({len(unread[bench])} unread)" if unread.get(bench) else ""
        if not seconds:
            # nothing read is no zero
            print(f"| {bench} | {len(seconds)}{note} | unread | unread | unread |")
            continue
        minutes = sum(seconds) / 60
        total += minutes
        print(f"| {bench} | {len(seconds)}{note} | {statistics.median(seconds):.1f} | {max(seconds):.1f} | {minutes:.1f} |")
    label = "read folders" if unread else "all"
    print(f"| {label} | | | | {total:.1f} |")
    if unread:
        sys.exit(1)


if __name__ == "__main__":
    main()
