"""Zero-amplitude electrode current before and after the production trim."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim import trim  # noqa: E402
from hamstim.ngspice import Session, SimulationError, run_bench, startup  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 3.3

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
.end
"""

INPUTS = [f"amp{bit}" for bit in range(5, -1, -1)] + [f"trim{bit}" for bit in range(5, -1, -1)] + ["cath", "anod", "short"]


def deck(folder, header, netlist):
    controls = "\n".join(f"V{name.upper()} s_{name} 0 0" for name in INPUTS)
    path = Path(folder) / "leakage.sp"
    path.write_text(DECK.format(root=ROOT, header=header, netlist=netlist, controls=controls))
    return path


class Bench:
    def __init__(self, session, vddd):
        self.session, self.vddd = session, vddd

    def condition(self, vdd, temp):
        self.session.command(f"alter VA dc={vdd}")
        self.session.command(f"alter VRET dc={vdd / 2}")
        self.session.command(f"option temp={temp}")
        self.vdd = vdd

    def current(self, code):
        for name, level in zip([f"trim{bit}" for bit in range(5, -1, -1)], trim.bits(code)):
            self.session.command(f"alter V{name.upper()} dc={level * self.vddd}")
        self.session.command("op")
        self.check_latches(code)
        return self.session.value("vie#branch")

    def check_latches(self, code):
        """An operating point that left a level shifter between its rails is no measurement."""
        for node, level in zip(["t5", "t4", "t3", "t2", "t1", "t0"], trim.bits(code)):
            volts = self.session.value(f"v(xdut.{node})")
            if abs(volts - level * self.vdd) > 0.1 * self.vdd:
                raise SimulationError(f"trim latch {node} sits at {volts:.3f} V with code {code}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd, temp, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDD"])
    os.chdir(folder)
    log = open(folder / "ngspice.log", "w")
    session = Session(echo=lambda line: print(line, file=log, flush=True))
    # a shared-library session reads no .spiceinit of signoff's
    for line in startup():
        session.command(line)
    session.command(f"source {path}")
    bench = Bench(session, vddd)

    bench.condition(TRIM_VDD, TRIM_TEMP)
    code, at_trim, seen = trim.pick(bench.current)
    for measured in sorted(seen):
        print(f"* code {measured:+d}: {seen[measured] * 1e9:.2f} nA")

    bench.condition(vdd, temp)
    trimmed = bench.current(code)
    untrimmed = bench.current(0)
    print(f"trim_code = {code}")
    print(f"leak_at_trim_na = {abs(at_trim) * 1e9:.4f}")
    print(f"leak_trimmed_na = {abs(trimmed) * 1e9:.4f}")
    print(f"leak_untrimmed_na = {abs(untrimmed) * 1e9:.4f}")


if __name__ == "__main__":
    run_bench("leakage", main)
