"""Self-checking bench and reset test of the phase sequencer in Icarus."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim.logic import LogError, simulate  # noqa: E402

RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = ROOT / "benches" / "sequencer"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(folder, "bench", [RTL, BENCHES / "hamstim_model.sv", BENCHES / "tb_sequencer.sv"],
                         "tb_sequencer", "sequencer bench complete", ["pulses", "failures"])
        reset = simulate(folder, "reset", [RTL, BENCHES / "tb_reset.sv"],
                         "tb_reset", "reset test complete", ["reset_checks", "reset_unknowns"])
    except (LogError, OSError) as error:
        sys.exit(f"sequencer: {error}")

    if bench["pulses"] == 0 or reset["reset_checks"] == 0:
        sys.exit("sequencer: no pulse or no reset check was run")
    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
