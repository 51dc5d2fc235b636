"""Trim step of the whole circuit at the corner's supply and temperature, from the current of each single bit, and
the trim span from the full codes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.leakage import open_bench  # noqa: E402
from hamstim import trim  # noqa: E402
from hamstim.ngspice import run_bench  # noqa: E402

SPAN = 2e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDD"])
    bench = open_bench(folder, vddd)

    currents = {code: bench.current(code, vdd, temp) for code in [0] + trim.weight_codes() + [trim.FULL, -trim.FULL]}
    for code, current in sorted(currents.items()):
        print(f"* code {code:+d}: {current * 1e9:.2f} nA")
    near, least = trim.steps(currents)
    print(f"unit_pos_na = {(currents[1] - currents[0]) * 1e9:.3f}")
    print(f"unit_neg_na = {(currents[0] - currents[-1]) * 1e9:.3f}")
    print(f"step_near_max_na = {near * 1e9:.3f}")
    print(f"step_min_na = {least * 1e9:.3f}")
    print(f"monotonic = {int(least > 0)}")

    # span measured at the full codes themselves, not summed from the bits
    span_pos, span_neg = currents[trim.FULL] - currents[0], currents[0] - currents[-trim.FULL]
    print(f"span_pos_ua = {span_pos * 1e6:.4f}")
    print(f"span_neg_ua = {span_neg * 1e6:.4f}")
    print(f"span_error_pct = {max(abs(span_pos - SPAN), abs(span_neg - SPAN)) / SPAN * 100:.3f}")
    print(f"* operating points: {len(bench.solved)}, of which {bench.gmin_steps} needed gmin stepping")


if __name__ == "__main__":
    run_bench("trimstep", main)
