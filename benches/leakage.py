"""Zero-amplitude electrode current before and after the production trim."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim import nodeset, trim  # noqa: E402
from hamstim.ngspice import Session, SimulationError, run_bench, startup  # noqa: E402

TRIM_TEMP = nodeset.TRIM_TEMP
TRIM_VDD = nodeset.TRIM_VDD
TYPICAL = ROOT / "benches" / "typical_op.csv"

DECK = """* zero-amplitude electrode current
.include {root}/cells/hamstim.sp
.include {netlist}
.include {root}/benches/fixture.sp
.include {header}

VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}

VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

{controls}
.include {guess}
.end
"""

INPUTS = [f"amp{bit}" for bit in range(5, -1, -1)] + [f"trim{bit}" for bit in range(5, -1, -1)] + ["cath", "anod", "short"]


def deck(folder, header, netlist, code, vddd):
    levels = dict.fromkeys(INPUTS, 0)
    levels.update(nodeset.trim_inputs(code))
    controls = "\n".join(f"V{name.upper()} s_{name} 0 {levels[name] * vddd:g}" for name in INPUTS)
    path = Path(folder) / "leakage.sp"
    path.write_text(DECK.format(root=ROOT, header=header, netlist=netlist, controls=controls,
                                guess=Path(folder) / "guess.inc"))
    return path


class Bench:
    """Every operating point is a fresh parse of the same deck with its own nodeset, because ngspice starts each
    op from nothing but the nodesets. The netlist and seed stay, so every parse sees the same mismatch sample."""

    def __init__(self, session, folder, typical, vddd):
        self.session, self.folder, self.typical, self.vddd = session, Path(folder), typical, vddd
        self.solved, self.currents = {}, {}
        self.gmin_steps, self.missing = 0, None

    def solve(self, code, vdd, temp, guess, again=False):
        (self.folder / "guess.inc").write_text(nodeset.deck_lines(guess))
        path = deck(self.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], code, self.vddd)
        self.session.command(f"source {path}")
        self.session.command(f"alter VA dc={vdd}")
        self.session.command(f"alter VRET dc={vdd / 2}")
        self.session.command(f"option temp={temp}")
        start = len(self.session.lines)
        try:
            self.session.command("op")
        except SimulationError as error:
            if "Transient op" not in str(error) or again:
                raise
            # the fallback's state is only a guess: solve again from it, and keep the answer only if that converges
            fallback = {node: volts for node, volts in self.session.nodes().items() if math.isfinite(volts)}
            return self.solve(code, vdd, temp, fallback, again=True)
        self.gmin_steps += any("gmin stepping" in line for line in self.session.lines[start:])
        self.check_latches(code, vdd)
        nodes = self.session.nodes()
        if set(nodes) != self.typical.nodes and self.missing is None:
            # a stale table still gives valid operating points, only slower ones: say so once
            self.missing = sorted(set(nodes) - self.typical.nodes)
            print(f"* {TYPICAL.name} lacks {len(self.missing)} of the circuit's {len(nodes)} nodes "
                  f"(e.g. {self.missing[:3]}) and holds {len(self.typical.nodes - set(nodes))} it does not have; "
                  f"write it again with tools/typical_op.py")
        current = self.session.value("vie#branch")
        self.solved[(code, vdd, temp)] = nodes
        self.currents[(code, vdd, temp)] = current
        return current

    def current(self, code, vdd, temp):
        """Electrode current at a code, supply and temperature. The first op starts from the typical solution;
        later ones from the solved point nearest in condition, then in trim bits, moved to this one."""
        if (code, vdd, temp) in self.currents:
            return self.currents[(code, vdd, temp)]
        if not self.solved:
            return self.solve(code, vdd, temp, self.typical.start(vdd, temp, nodeset.trim_inputs(code), self.vddd))

        def distance(entry):
            other, other_vdd, other_temp = entry
            bits = sum(a != b for a, b in zip(trim.bits(other), trim.bits(code)))
            return ((other_vdd, other_temp) != (vdd, temp), bits)

        base = min(self.solved, key=distance)
        guess = self.typical.move(self.solved[base], base[1:], (vdd, temp))
        guess = self.typical.recode(guess, base[0], code, vdd, temp, self.vddd)
        return self.solve(code, vdd, temp, guess)

    def at_trim(self, code):
        return self.current(code, TRIM_VDD, TRIM_TEMP)

    def check_latches(self, code, vdd):
        """An operating point that left a level shifter between its rails is no measurement."""
        for node, level in zip(["t5", "t4", "t3", "t2", "t1", "t0"], trim.bits(code)):
            volts = self.session.value(f"v(xdut.{node})")
            if abs(volts - level * vdd) > 0.1 * vdd:
                raise SimulationError(f"trim latch {node} sits at {volts:.3f} V with code {code}")


def open_bench(folder, vddd):
    typical = nodeset.Typical(nodeset.read_table(TYPICAL.read_text()))
    os.chdir(folder)
    log = open(folder / "ngspice.log", "w")
    session = Session(echo=lambda line: print(line, file=log, flush=True))
    # a shared-library session reads no .spiceinit of signoff's
    for line in startup():
        session.command(line)
    return Bench(session, folder, typical, vddd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDD"])
    bench = open_bench(folder, vddd)

    code, at_trim, seen = trim.pick(bench.at_trim)
    for measured in sorted(seen):
        print(f"* code {measured:+d}: {seen[measured] * 1e9:.2f} nA")

    trimmed = bench.current(code, vdd, temp)
    untrimmed = bench.current(0, vdd, temp)
    print(f"* operating points: {len(bench.solved)}, of which {bench.gmin_steps} needed gmin stepping")
    print(f"trim_code = {code}")
    print(f"leak_at_trim_na = {abs(at_trim) * 1e9:.4f}")
    print(f"leak_trimmed_na = {abs(trimmed) * 1e9:.4f}")
    print(f"leak_untrimmed_na = {abs(untrimmed) * 1e9:.4f}")


if __name__ == "__main__":
    run_bench("leakage", main)
