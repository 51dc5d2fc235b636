"""Self-checking bench and reset test of the phase sequencer in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim.logic import LogError, count, require  # noqa: E402

RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = ROOT / "benches" / "sequencer"

RUNS = {
    "bench": ([RTL, BENCHES / "hamstim_model.sv", BENCHES / "tb_sequencer.sv"], "tb_sequencer"),
    "reset": ([RTL, BENCHES / "tb_reset.sv"], "tb_reset"),
}


def simulate(folder, name):
    sources, top = RUNS[name]
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogError(f"{name}: iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogError(f"{name}: vvp exited with {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(folder, "bench")
        require(bench, "sequencer bench complete")
        failures = count(bench, "failures")
        pulses = count(bench, "pulses")

        reset = simulate(folder, "reset")
        require(reset, "reset test complete")
        unknowns = count(reset, "reset_unknowns")
        checks = count(reset, "reset_checks")
    except (LogError, OSError) as error:
        sys.exit(f"sequencer: {error}")

    if pulses == 0 or checks == 0:
        sys.exit(f"sequencer: {pulses} pulses and {checks} reset checks, so nothing was tested")
    print(f"pulses = {pulses}")
    print(f"failures = {failures}")
    print(f"reset_checks = {checks}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
