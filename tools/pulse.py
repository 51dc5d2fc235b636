"""The whole-circuit pulse at typical, on the view that the sign-off simulates (the core from its merged extraction,
every other block as schematic): prints the pulse bench's figures and plots electrode current and voltage."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim import corners  # noqa: E402
from hamstim.ngspice import ERROR  # noqa: E402

CELLS = ["cdac", "polarity", "biasgen", "lvlshift", "guard", "eshort", "hamstim"]
# the nodesets of benches/pulse.nodeset name the extracted core's nodes, so the core must be its extraction
CORE = ROOT / "build/extracted/core_merged.spice"
FIGURES = ("phase_error_pct", "net_charge_pct", "rise_us", "i_cath", "i_anod", "q_cath", "q_anod", "width_cath_us", "width_anod_us")


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench = (ROOT / "benches/pulse.sp").read_text().split("\n", 1)[1]
    bench = bench.replace(".include ../cells/hamstim.sp", "").replace(".include fixture.sp", f".include {ROOT}/benches/fixture.sp")
    bench = bench.replace(".include pulse.nodeset", f".include {ROOT}/benches/pulse.nodeset")
    lines = ["* hamstim pulse at tt", corners.header("tt")]
    if not CORE.is_file():
        raise SystemExit(f"no extracted core {CORE}: run make layout")
    lines += [f".include {ROOT}/cells/{name}.sp" for name in CELLS] + [f".include {CORE}"]
    lines.append(bench.replace(".end\n", ""))
    lines += [".control", "run", "wrdata pulse.dat i(vie) v(el,ret)", ".endc", ".end"]
    return simulate(folder, "pulse.sp", lines)


def simulate(folder, name, lines):
    """Batch ngspice on a deck written into folder; its output, or an exit on any error."""
    (folder / name).write_text("\n".join(lines) + "\n")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    # a transient-fallback operating point is refused as any other failure
    errors = [line for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}); see {folder / 'run.log'}")
    return done.stdout


def commit():
    """The commit that the run simulated, marked when the work tree held changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        return "outside git"
    changed = git("status", "--porcelain", "--", "cells", "benches", "layout", "signoff", "tools").stdout.strip()
    return head.stdout.strip() + (" with changes" if changed else "")


def plot(folder, target, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy

    data = numpy.loadtxt(folder / "pulse.dat")
    time, current, voltage = data[:, 0] * 1e6, data[:, 1] * 1e3, data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(time, current)
    top.set_ylabel("electrode current (mA)")
    bottom.plot(time, voltage, color="tab:red")
    bottom.set_ylabel("ELEC - RET (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"full-scale biphasic pulse, tt 3.3 V 27 C, extracted core\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    folder = ROOT / "build/pulse"
    run_name = f"make pulse at {commit()}"
    text = run(folder)
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise SystemExit(f"the pulse run printed no {name}; see {folder / 'run.log'}")
        print(f"{name} = {match[1]}")
    plot(folder, ROOT / "doc/pulse.png", run_name)
    print(f"plot: {ROOT / 'doc/pulse.png'}")


if __name__ == "__main__":
    main()
