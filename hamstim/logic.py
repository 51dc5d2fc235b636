"""Figures of the sequencer's Icarus benches and of its OpenROAD flow, read from their logs."""

import re
import subprocess
import sys
from pathlib import Path


class LogError(RuntimeError):
    pass


def count(text, name):
    """The one value printed as 'name = N' with N a whole number."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogError(f"{name}: {len(values)} lines in the log, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def require(text, line):
    if not re.search(rf"^{re.escape(line)}\s*$", text, re.MULTILINE):
        raise LogError(f"the log lacks '{line}', so the run did not finish")


def simulate(folder, name, sources, top, closing, figures):
    """Compiles and runs one Icarus testbench, and returns the named counts that it printed before its closing line."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogError(f"{name}: iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogError(f"{name}: vvp exited with {ran.returncode}\n{ran.stderr}")
    require(ran.stdout, closing)
    return {figure: count(ran.stdout, figure) for figure in figures}


def worst_slacks(text, corners=("slow", "fast")):
    """Worst setup and hold slack (ns) over the corners, from report_worst_slack run once a corner and check."""
    sections = re.split(r"^corner (\w+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        values = re.findall(r"^worst slack (max|min) (\S+)\s*$", body, re.MULTILINE)
        checks = [check for check, _ in values]
        if checks != ["max", "min"]:
            raise LogError(f"corner {name}: worst slack lines {checks}, expected max then min")
        try:
            found[name] = [float(value) for _, value in values]
        except ValueError as error:
            raise LogError(f"corner {name}: unreadable slack ({error})") from None
    if sorted(found) != sorted(corners):
        raise LogError(f"slack reported for corners {sorted(found)}, expected {sorted(corners)}")
    return min(found[name][0] for name in corners), min(found[name][1] for name in corners)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.MULTILINE):
        raise LogError("the detailed router did not complete")
    values = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not values:
        raise LogError("the detailed router reported no violation count")
    return int(values[-1])


def flow_figures(slack_log, route_log):
    setup, hold = worst_slacks(Path(slack_log).read_text())
    violations = route_violations(Path(route_log).read_text())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv):
    if len(argv) != 3 or argv[0] != "flow":
        raise SystemExit("usage: python3 -m hamstim.logic flow SLACK_LOG ROUTE_LOG")
    try:
        figures = flow_figures(argv[1], argv[2])
    except (LogError, OSError) as error:
        raise SystemExit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
