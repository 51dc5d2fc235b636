"""Electrode current at the start of the cathodic phase, before and after the polarity mirror was held between
phases, at code 16 and full scale, tt, on the view that the sign-off simulates (the core from its merged
extraction, every other block as schematic). Writes doc/phase_start.png:
python3 tools/phase_start.py
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from hamstim import corners  # noqa: E402
from pulse import CELLS, CORE, commit, simulate  # noqa: E402

BEFORE = "71694a9"
CODES = (16, 63)
FOLDER = ROOT / "build" / "phase_start"


def git_show(revision, path):
    done = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"git show {revision}:{path} failed: {done.stderr.strip()}")
    return done.stdout


def sources(view):
    """Cell files and the pulse bench's nodeset of one view: the work tree's, or those of the commit before."""
    if view == "after":
        return [ROOT / "cells" / f"{name}.sp" for name in CELLS], ROOT / "benches" / "pulse.nodeset"
    folder = FOLDER / "before"
    return [folder / "cells" / f"{name}.sp" for name in CELLS], folder / "pulse.nodeset"


def write_before():
    cells, nodeset = sources("before")
    cells[0].parent.mkdir(parents=True, exist_ok=True)
    for name, path in zip(CELLS, cells):
        path.write_text(git_show(BEFORE, f"cells/{name}.sp"))
    nodeset.write_text(git_show(BEFORE, "benches/pulse.nodeset"))


def run(view, code):
    folder = FOLDER / f"{view}_code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    cells, nodeset = sources(view)
    bench = (ROOT / "benches/pulse.sp").read_text().split("\n", 1)[1]
    bench = bench.replace(".include ../cells/hamstim.sp", "").replace(".include fixture.sp", f".include {ROOT}/benches/fixture.sp")
    bench = bench.replace(".include pulse.nodeset", f".include {nodeset}")
    bench = bench.replace(".param code=63", f".param code={code}")
    # only the cathodic start is read: the run stops 7 us into the phase and measures nothing
    bench = re.sub(r"(?m)^\.tran .*$", ".tran 20n 12u 0 200n", bench)
    bench = "\n".join(line for line in bench.splitlines() if not line.startswith(".meas") and line != ".end")
    lines = [f"* cathodic start, {view}, code {code}", corners.header("tt")]
    lines += [f".include {path}" for path in cells] + [f".include {CORE}"]
    lines.append(bench)
    lines += [".control", "run", "wrdata start.dat i(vie)", ".endc", ".end"]
    simulate(folder, "start.sp", lines)
    return folder / "start.dat"


def overshoot(time, current):
    """Peak from 5 to 10 us over the mean from 10 to 12 us; the pulse bench settles its current over 40 us."""
    settled = current[(time >= 10.0) & (time <= 12.0)].mean()
    return max(current[(time >= 5.0) & (time <= 10.0)].max() / settled - 1, 0) * 100


def plot(results, target, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CODES), figsize=(7, 2.8), dpi=80)
    for axis, code in zip(axes, CODES):
        for view, style in (("before", "tab:red"), ("after", "tab:blue")):
            time, current = results[(view, code)]
            window = (time >= 4.95) & (time <= 5.6)
            axis.plot(time[window], current[window], color=style,
                      label=f"{view}, {overshoot(time, current):.1f} %")
        axis.set_title(f"code {code}", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("cathodic current (mA)")
    figure.suptitle(f"cathodic start, tt 3.3 V 27 C, extracted core\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    import argparse
    import numpy

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    if not CORE.is_file():
        raise SystemExit(f"no extracted core {CORE}: run make layout")
    jobs = [(view, code) for view in ("before", "after") for code in CODES]
    write_before()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        files = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    results = {}
    for job, path in files.items():
        data = numpy.loadtxt(path)
        results[job] = (data[:, 0] * 1e6, -data[:, 1] * 1e3)
        print(f"{job[0]} code {job[1]}: overshoot {overshoot(*results[job]):.2f} %")
    run_name = f"tools/phase_start.py, before: cells of {BEFORE}, after: {commit()}"
    plot(results, ROOT / "doc/phase_start.png", run_name)
    print(f"plot: {ROOT / 'doc/phase_start.png'}")


if __name__ == "__main__":
    main()
