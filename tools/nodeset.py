"""Write a bench's .nodeset file from its operating points at tt, slow_cold and fast_hot, each at VDDA 3.0, 3.3
and 3.6 V.

Each node's starting value is the quadratic in vdd and vddd through the nine points (vddd tells the corners
apart), so a run at any corner, sample or supply starts near its own solution:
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


def operating_point(bench, corner, vdd, folder, guess=None, start=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {KIT_MODELS / model}\n" for model in OSDI))
    deck = folder / f"{corner}_{vdd}.sp"
    # the leaf cells as signoff simulates them, so the nodes carry the names of the sign-off's runs
    deck.write_text(deck_for(bench, corner, typical_op.netlist(folder), vdd))
    if guess:
        deck.write_text(deck.read_text().replace(".op\n", nodeset_lines(guess) + ".op\n"))
    if start:
        deck.write_text(deck.read_text().replace(".op\n", f".include {start}\n.op\n"))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    if "Transient op" in run.stdout and not run.returncode and node_table(run.stdout):
        # the fallback's solution is only a guess: solve again from it, and keep the answer only if that converges
        deck.write_text(deck.read_text().replace(".op\n", nodeset_lines(node_table(run.stdout)) + ".op\n"))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    if "Transient op" in run.stdout or run.returncode or not node_table(run.stdout):
        return None
    return node_table(run.stdout)


def nodeset_lines(values):
    return "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in values.items() if math.isfinite(volts))


def node_table(text):
    values, table = {}, False
    for line in text.splitlines():
        if re.match(r"\s*Node\s+Voltage", line):
            table = True
        elif table and re.match(r"\s*Source\s+Current", line):
            break
        elif table:
            parts = line.split()
            if len(parts) == 2 and parts[0].startswith("xdut.") and "#" not in parts[0]:
                values[parts[0]] = float(parts[1])
    return values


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
    args = parser.parse_args()
    bench = args.bench.resolve()
    table = corners()
    grid = [(name, vdd) for name in CORNERS for vdd in SUPPLIES]
    with tempfile.TemporaryDirectory() as folder:
        with ProcessPoolExecutor(args.jobs) as pool:
            solved = list(pool.map(operating_point, [bench] * len(grid), [name for name, _ in grid],
                                   [vdd for _, vdd in grid], [Path(folder) / f"{name}_{vdd}" for name, vdd in grid]))
    points = dict(zip(grid, solved))
    # a point that fails from nothing starts again from the converged point of its corner nearest in supply
    failed = [point for point, values in points.items() if values is None]
    for name, vdd in failed:
        near = [other for other in SUPPLIES if points[(name, other)] is not None]
        if near:
            guess = points[(name, min(near, key=lambda other: abs(other - vdd)))]
            with tempfile.TemporaryDirectory() as folder:
                points[(name, vdd)] = operating_point(bench, name, vdd, Path(folder) / f"{name}_{vdd}", guess)
        if points[(name, vdd)] is None and bench.with_suffix(".nodeset").is_file():
            # last, the bench's present nodesets, which may lack the nodes of a change but converge where the
            # netlist's floating nodes at zero amplitude defeat a start from nothing
            with tempfile.TemporaryDirectory() as folder:
                points[(name, vdd)] = operating_point(bench, name, vdd, Path(folder) / f"{name}_{vdd}",
                                                      start=bench.with_suffix(".nodeset"))
        if points[(name, vdd)] is None:
            raise SystemExit(f"no operating point at {name}, vdd {vdd}, also from a converged neighbour "
                             "and from the present nodesets")
    solved = list(points.values())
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
