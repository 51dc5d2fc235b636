"""Write benches/typical_op.csv: whole-circuit operating points at tt without mismatch, the leakage bench's
starting points. Run it again after any change to the cells; the leakage bench fails while the table and the
circuit disagree on their nodes."""

import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hamstim import corners, nodeset, trim  # noqa: E402
from hamstim.ngspice import Session, SimulationError, startup  # noqa: E402
import leakage  # noqa: E402

TABLE = ROOT / "benches" / "typical_op.csv"
VDDS = (3.0, 3.3, 3.6)
TEMPS = (0.0, 27.0, 70.0)
VDDD = 1.2


def netlist(folder):
    """The leaf cells of the leakage bench as signoff simulates them: a drawn cell's extracted netlist, else its
    schematic, so that the table holds the node names of the sign-off's own runs."""
    config = tomllib.loads((ROOT / "signoff" / "hamstim.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "leakage")
    files = {cell["name"]: [cell["extracted"]] if cell.get("layout") and cell.get("extracted") else cell["schematic"]
             for cell in config["cell"]}
    missing = [path for name in bench["cell"] for path in files[name] if not (ROOT / path).is_file()]
    if missing:
        sys.exit(f"no {', '.join(missing)}: run make layout first")
    text = "".join((ROOT / path).read_text() + "\n" for name in bench["cell"] for path in files[name])
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def solve(point, guess=None):
    code, vdd, temp = point
    folder = ROOT / "build" / "typical_op" / nodeset.key(*point).replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header("tt"))
    (folder / "guess.inc").write_text(nodeset.deck_lines(guess) if guess else "")
    path = leakage.deck(folder, header, netlist(folder), code, VDDD)
    log = open(folder / "ngspice.log", "w")
    session = Session(echo=lambda line: print(line, file=log, flush=True))
    for line in startup():
        session.command(line)
    def run():
        session.command(f"source {path}")
        session.command(f"alter VA dc={vdd}")
        session.command(f"alter VRET dc={vdd / 2}")
        session.command(f"option temp={temp}")
        session.command("op")

    try:
        run()
    except SimulationError as error:
        # a point reached only through the transient fallback is taken as a guess and solved again from it,
        # so that the table holds only true operating points
        if "Transient op" not in str(error):
            raise
        try:
            (folder / "guess.inc").write_text(nodeset.deck_lines(session.nodes()))
            run()
        except SimulationError as again:
            print(f"{nodeset.key(*point)}: {again}", file=log, flush=True)
            return point, None
    return point, session.nodes()


def neighbour(point, solutions):
    """The solved point nearest to this one, closest in supply first, then in temperature."""
    code, vdd, temp = point
    solved = [other for other, nodes in solutions.items() if nodes and other[0] == code]
    solved = solved or [other for other, nodes in solutions.items() if nodes]
    return min(solved, key=lambda other: (abs(other[1] - vdd), abs(other[2] - temp)), default=None)


def solve_again(arguments):
    return solve(*arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    points = [(0, vdd, temp) for vdd in VDDS for temp in TEMPS]
    points += [(code, nodeset.TRIM_VDD, nodeset.TRIM_TEMP) for code in (trim.FULL, -trim.FULL)]
    # one ngspice library a process: the shared library holds a single circuit
    with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
        solutions = dict(pool.map(solve, points))
    # a point that fails from nothing, with its fallback's NaN nodes, starts again from converged neighbours; at
    # another trim code the present table's values for the point give the latch and unit states, which the
    # neighbour at code 0 does not have (code -31 after the polarity steering's keep-alive)
    failed = [point for point, nodes in solutions.items() if nodes is None]
    present = nodeset.read_table(TABLE.read_text()) if TABLE.is_file() else {}

    def start(point, near):
        code, vdd, temp = point
        same = [other for other, nodes in solutions.items() if nodes and other[:2] == (code, vdd)]
        below = max((other for other in same if other[2] < temp), default=None, key=lambda other: other[2])
        above = min((other for other in same if other[2] > temp), default=None, key=lambda other: other[2])
        if below and above:
            # between two converged temperatures of the same code and supply: interpolated in temperature
            share = (temp - below[2]) / (above[2] - below[2])
            return {node: (1 - share) * volts + share * solutions[above].get(node, volts)
                    for node, volts in solutions[below].items()}
        # scaled to this supply, as tools/nodeset.py does: unscaled, the rails' neighbours sat above the new rail
        guess = {node: volts * vdd / near[1] for node, volts in solutions[near].items()}
        if near[0] != code:
            guess.update({node: volts for node, volts in present.get(point, {}).items() if node in guess})
        return guess

    retries = [(point, start(point, near)) for point in failed if (near := neighbour(point, solutions))]
    if len(retries) < len(failed):
        sys.exit("no operating point converged from nothing: nothing to start the others from")
    with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
        solutions.update(pool.map(solve_again, retries))
    missing = [nodeset.key(*point) for point, nodes in solutions.items() if nodes is None]
    if missing:
        sys.exit(f"no operating point at {', '.join(missing)}, also from a converged neighbour")
    nodeset.Typical(solutions)
    comment = ("generated by tools/typical_op.py: whole-circuit operating points at tt without mismatch, VDDD 1.2 V,\n"
               "amplitude 0 and no phase; do not edit")
    TABLE.write_text(nodeset.write_table(solutions, comment))


if __name__ == "__main__":
    main()
