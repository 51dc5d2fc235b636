"""Write a bench's .nodeset file from its operating points at tt, slow_cold and fast_hot, each at VDDA 3.0, 3.3
and 3.6 V.

Each node's starting value is the quadratic in vdd and vddd through the nine points (vddd tells the corners
apart), so a run at any corner, sample or supply starts near its own solution. The points at 3.3 V are solved
from nothing and the others from the solution of their corner at 3.3 V, scaled to their supply, because from
nothing some of them fail every homotopy (the supply-loss bench at slow_cold and 3.0 V):
python3 tools/nodeset.py benches/detector.sp
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hamstim.corners import corners, header  # noqa: E402
from hamstim.ngspice import KIT_MODELS, OSDI  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import typical_op  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
SUPPLIES = [3.0, 3.3, 3.6]


def deck_for(bench, corner, cells, vdd=None):
    text = bench.read_text().splitlines()
    body = [text[0], header(corner, vdd=vdd), f".include {cells}"]
    for line in text[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and include.group(1).endswith(".nodeset"):
            # the bench's own starting points are what this writes: they may name nodes of another netlist
            continue
        if include:
            line = f".include {(bench.parent / include.group(1)).resolve()}"
        elif re.match(r"\.(tran|meas|save|end)\b", line, re.I):
            continue
        body.append(line)
    body += [".op", ".end"]
    return "\n".join(body) + "\n"


def operating_point(bench, corner, vdd, folder, start=None, others=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {KIT_MODELS / model}\n" for model in OSDI))
    deck = folder / f"{corner}_{vdd}.sp"
    # the leaf cells as signoff simulates them, so the nodes carry the names of the sign-off's runs
    text = deck_for(bench, corner, typical_op.netlist(folder), vdd)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    held = driven(bench)

    def solve(guess, include=None):
        extra = (nodeset_lines(guess) if guess else "") + (f".include {include}\n" if include else "")
        deck.write_text(text.replace(".op\n", extra + ".op\n"))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
        absent = set(re.findall(r"Nodeset on non-existent node - (\S+),", run.stdout + run.stderr))
        if include and absent and not include.name.startswith("start_"):
            # another netlist's nodesets: ngspice stops on a node that this one lacks, so those lines go
            kept = [line for line in include.read_text().splitlines()
                    if not (name := re.match(r"\.nodeset v\(([^)]+)\)", line)) or name.group(1).lower() not in absent]
            trimmed = folder / f"start_{include.name}"
            trimmed.write_text("\n".join(kept) + "\n")
            return solve(guess, trimmed)
        if "Transient op" in run.stdout and not run.returncode and node_table(run.stdout, held):
            # the fallback's solution is only a guess: solve again from it, and keep the answer only if that converges
            return solve(node_table(run.stdout, held)) if guess is None and include is None else None
        return None if "Transient op" in run.stdout or run.returncode else node_table(run.stdout, held) or None

    # a failed start from the neighbour is tried again from nothing, and last from the bench's present nodesets
    # or another bench's, which converge where the floating nodes at zero amplitude defeat a start from nothing
    values = (start and solve(start)) or solve(None)
    for nodesets in [bench.with_suffix(".nodeset"), *others]:
        if not values and nodesets.is_file():
            values = solve(None, nodesets)
    if not values:
        raise SystemExit(f"no operating point at {corner}, vdd {vdd}: see {deck}")
    return values


def driven(bench):
    """Nodes that a bench's voltage source holds against ground, where a nodeset is at best redundant and one
    taken from another supply fights the source."""
    nodes = set()
    for line in bench.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+\.sp)\s*$", line, re.I)
        if include and (bench.parent / include.group(1)).resolve().parent == bench.parent:
            nodes |= driven(bench.parent / include.group(1))
        element = re.match(r"\s*([ve]\w*|b\w*(?=.*\bv\s*=))\s+(\S+)\s+(\S+)", line, re.I)
        if element and element.group(3) in ("0", "gnd"):
            nodes.add(element.group(2).lower())
    return nodes


def nodeset_lines(values):
    return "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in values.items() if math.isfinite(volts))


def node_table(text, held=()):
    """Every node of the operating point, the bench's own included, except those of the pacing sources and those
    in held.

    IREF is a bench node and the gate of the DAC's reference string. Left out, it started from wherever the held
    nodes put it, and a few slow_cold samples then failed Newton and gmin stepping and came only through the
    transient fallback. Held with the rest, they converge at once.
    """
    values, table = {}, False
    for line in text.splitlines():
        if re.match(r"\s*Node\s+Voltage", line):
            table = True
        elif table and re.match(r"\s*Source\s+Current", line):
            break
        elif table:
            parts = line.split()
            if len(parts) == 2 and "#" not in parts[0] and not parts[0].startswith(("xpace", "-")) \
                    and parts[0] not in held:
                values[parts[0]] = float(parts[1])
    return values


def neighbour(point):
    """The grid point a point starts from: its own corner at the middle supply. The middle supplies start from
    nothing, because from the tt solution the supply-loss bench at slow_cold failed every homotopy, while from
    nothing it converged by gmin stepping."""
    name, vdd = point
    return None if vdd == SUPPLIES[1] else (name, SUPPLIES[1])


def waves(grid):
    """The grid in order of solution, each point after the one it starts from."""
    remaining, done, result = list(grid), set(), []
    while remaining:
        wave = [point for point in remaining if neighbour(point) is None or neighbour(point) in done]
        result.append(wave)
        done.update(wave)
        remaining = [point for point in remaining if point not in done]
    return result


def quadratic(values, step):
    """Coefficients of the quadratic through three values at -step, 0 and +step."""
    low, mid, high = values
    return mid, (high - low) / (2 * step), (low - 2 * mid + high) / (2 * step * step)


def surface(grid_values, supply_step, vddd_step):
    """Expression in nodeset_dv and nodeset_dd through a 3 x 3 grid of values (rows by vddd, columns by vdd)."""
    rows = [quadratic(row, supply_step) for row in grid_values]
    terms = []
    for power in range(3):
        a, b, c = quadratic([row[power] for row in rows], vddd_step)
        terms.append(f"({a:.6g} + nodeset_dd * ({b:.6g} + nodeset_dd * {c:.6g}))")
    return f"{terms[0]} + nodeset_dv * ({terms[1]} + nodeset_dv * {terms[2]})"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--start", type=Path, action="append", default=[],
                        help="another bench's nodesets, tried last where a point fails from its own")
    args = parser.parse_args()
    bench = args.bench.resolve()
    table = corners()
    grid = [(name, vdd) for name in CORNERS for vdd in SUPPLIES]
    points = {}
    with tempfile.TemporaryDirectory() as folder, ProcessPoolExecutor(args.jobs) as pool:
        for wave in waves(grid):
            # a solution at another supply, scaled to this one: the rails and the nodes near them move with the
            # supply, and an unscaled one held them above the new rail, where Newton failed
            starts = [{node: volts * point[1] / neighbour(point)[1] for node, volts in points[neighbour(point)].items()}
                      if neighbour(point) else None for point in wave]
            solved = pool.map(operating_point, [bench] * len(wave), [name for name, _ in wave], [vdd for _, vdd in wave],
                              [Path(folder) / f"{name}_{vdd}" for name, vdd in wave], starts,
                              [[path.resolve() for path in args.start]] * len(wave))
            points.update(zip(wave, solved))
    solved = [points[point] for point in grid]
    nodes = sorted(set.intersection(*(set(point) for point in solved)))

    # quadratic in vdd - 3.3 whose three coefficients are quadratics in vddd - vddd(tt)
    vddds = [table[name]["params"]["vddd"] for name in CORNERS]
    vddd_step = vddds[1] - vddds[0]
    supply_step = SUPPLIES[1] - SUPPLIES[0]
    lines = [f"* generated by tools/nodeset.py from the operating points of {args.bench} at "
             f"{', '.join(CORNERS)} and VDDA {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V; "
             "rerun it after a change of the netlist",
             f".param nodeset_dv={{vdd - {SUPPLIES[1]:g}}}",
             f".param nodeset_dd={{vddd - {vddds[1]:g}}}"]
    for node in nodes:
        grid_values = [[points[(name, vdd)][node] for vdd in SUPPLIES] for name in CORNERS]
        lines.append(f".nodeset v({node})={{{surface(grid_values, supply_step, vddd_step)}}}")
    output = bench.with_suffix(".nodeset")
    output.write_text("\n".join(lines) + "\n")
    print(f"{output}: {len(nodes)} nodes")


if __name__ == "__main__":
    main()
