"""Amplitude DNL over the 64 codes in both polarities, whole circuit, ELEC held at RET.

One transient walks the codes in Gray order, two microseconds a code, cathodic then anodic, with the bench sources
driving AMP, CATH and ANOD into the level shifters and a pace instance at every edge. Should ngspice still stop a
run with 'timestep too small', the bench starts a new run at the first step that was not finished, from its own
operating point at code 0 held for one step, until every step is measured or the attempts run out. Every run is a
separate ngspice process on the same header and netlist, so every run sees the same mismatch sample.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim import linearity  # noqa: E402
from hamstim.ngspice import ERROR, SimulationError, run_bench, startup  # noqa: E402

ATTEMPTS = 4

# looser truncation limits at the shifters' flips, which take most of the Newton work: the DNL reads up to
# 0.015 LSB above a walk at ngspice's own trtol=7 chgtol=1e-14, for a third of its cpu time. They stop a few
# walks, so a restart runs under the former, tighter limits.
LIMITS = ".option trtol=200 chgtol=1e-12"
RESTART_LIMITS = ".option trtol=40 chgtol=1e-13"
STOPPED = re.compile(r"Timestep too small")

DECK = """* amplitude transfer from step {first}
.include {root}/cells/hamstim.sp
.include {netlist}
.include {root}/benches/fixture.sp
.include {header}
{nodeset}
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
VE ELEC 0 {{vdd/2}}

{sources}
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VSHORT s_short 0 0

{limits}

* the fixture's pace for 16 ns in place of 32: at every breakpoint ngspice cuts the step to a tenth of the one
* before, so the 32 ns pace took about 80 of the 104 time points of a code step
* an amplitude shifter whose input rises flips 6 to 10 ns after the edge starts, and the short steps after the
* breakpoint at 8 ns carry it through, so those edges are paced for 8 ns; one whose input falls flips 15 to 17 ns
* in, and at the phase edges the dump switch opens about 10 ns after the phase switch closes, so those keep 16 ns
.subckt walkpace t0=0
V1 p 0 pwl(0 0 {{t0}} 0 {{t0+2n}} 1m {{t0+4n}} 0 {{t0+6n}} 1m {{t0+8n}} 0)
R1 p 0 1g
.ends walkpace

* 64 ns at the phase edges, where the polarity output's steering switches and their select inverter still
* move 30 ns after the edge
.subckt walkpacephase t0=0
V1 p 0 pwl(0 0 {{t0}} 0 {{t0+2n}} 1m {{t0+4n}} 0 {{t0+6n}} 1m {{t0+8n}} 0 {{t0+10n}} 1m {{t0+12n}} 0 {{t0+14n}} 1m {{t0+16n}} 0 {{t0+18n}} 1m {{t0+20n}} 0 {{t0+22n}} 1m {{t0+24n}} 0 {{t0+26n}} 1m {{t0+28n}} 0 {{t0+30n}} 1m {{t0+32n}} 0 {{t0+34n}} 1m {{t0+36n}} 0 {{t0+38n}} 1m {{t0+40n}} 0 {{t0+42n}} 1m {{t0+44n}} 0 {{t0+46n}} 1m {{t0+48n}} 0 {{t0+50n}} 1m {{t0+52n}} 0 {{t0+54n}} 1m {{t0+56n}} 0 {{t0+58n}} 1m {{t0+60n}} 0 {{t0+62n}} 1m {{t0+64n}} 0)
R1 p 0 1g
.ends walkpacephase

.subckt walkpacelong t0=0
V1 p 0 pwl(0 0 {{t0}} 0 {{t0+2n}} 1m {{t0+4n}} 0 {{t0+6n}} 1m {{t0+8n}} 0 {{t0+10n}} 1m {{t0+12n}} 0 {{t0+14n}} 1m
+ {{t0+16n}} 0)
R1 p 0 1g
.ends walkpacelong

.control
save i(ve)
tran 200n {stop:.6g}
set wr_singlescale
wrdata {data} i(ve)
.endc
.end
"""


class BenchError(SimulationError):
    pass


def spiceinit(folder):
    (folder / ".spiceinit").write_text("\n".join(startup()) + "\n")


START = ROOT / "benches" / "linearity_start.nodeset"
FALLBACK = re.compile(r"Transient op (started|finished)")
OPERATING_POINT = """.control
op
print all
.endc
.end
"""


def resolve_start(folder, vddd, first=0, lead=0.0):
    """Starting values for a run whose first operating point ngspice finds only through its transient fallback.

    The fallback's solution is only a guess: the operating point is solved again from it, and the guess is kept
    only if that converges, so the walk still starts from a proper operating point."""
    nodeset = "" if linearity.anodic(first) and not lead else f".include {START}\n"
    deck = DECK.format(first=first, root=ROOT, netlist=os.environ["SIGNOFF_NETLIST"],
                       header=os.environ["SIGNOFF_HEADER"], nodeset=nodeset + "* start\n",
                       sources="\n".join(linearity.sources(first, vddd, lead)), stop=0, data="", limits=LIMITS)
    deck = deck[:deck.index(".control")] + OPERATING_POINT
    guess = folder / f"start_guess_{first:03d}.nodeset"
    for name, values in ((f"start_op_{first:03d}", None), (f"start_op_again_{first:03d}", guess)):
        text = deck if values is None else deck.replace(nodeset + "* start\n", f".include {values}\n")
        (folder / f"{name}.sp").write_text(text)
        log = folder / f"{name}.log"
        with open(log, "w") as out:
            subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT, check=False)
        lines = log.read_text(errors="replace").splitlines()
        voltages = {match.group(1): match.group(2) for match in map(NODE.match, lines) if match}
        if values is not None:
            errors = [line for line in lines if ERROR.search(line)]
            if errors or not voltages:
                raise BenchError(f"{log.name}: the operating point from the fallback's guess did not converge")
            return guess
        if not voltages:
            raise BenchError(f"{log.name}: no operating point")
        guess.write_text("".join(f".nodeset v({node})={volts}\n" for node, volts in voltages.items()))


NODE = re.compile(r"^\s*(xdut\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(folder, first, vddd, attempt, lead=0.0, start=START):
    name = f"steps_{attempt:02d}"
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    # the generated starting values belong to code 0 in the cathodic phase, where every cathodic run and every
    # restart begins; an anodic run without a lead has none unless its own were solved again from a fallback's guess
    nodeset = (f".include {start}\n" if not linearity.anodic(first) or lead or start.name.startswith("start_guess_")
               else "")
    deck.write_text(DECK.format(first=first, root=ROOT, netlist=os.environ["SIGNOFF_NETLIST"],
                                header=os.environ["SIGNOFF_HEADER"], nodeset=nodeset,
                                sources="\n".join(linearity.sources(first, vddd, lead)),
                                stop=lead + (linearity.STEPS - first) * linearity.STEP, data=data.name,
                                limits=RESTART_LIMITS if lead else LIMITS))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        simulator = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in simulator.stdout:
            out.write(line)
            if FALLBACK.search(line):
                # a walk from the fallback's operating point is refused anyway: no need to let it run
                simulator.kill()
                break
        simulator.wait()
    text = log.read_text(errors="replace").splitlines()
    stopped = any(STOPPED.search(line) for line in text)
    # after a stop, batch ngspice also reports that no simulation ran: that line belongs to the stop
    errors = [line for line in text if ERROR.search(line) and not STOPPED.search(line)
              and "simulation(s) aborted" not in line
              and not (stopped and "incomplete or empty netlist" in line)]
    if errors:
        raise BenchError(f"{log.name}: {errors[0].strip()}")
    if not data.is_file():
        raise BenchError(f"{log.name}: ngspice wrote no waveform")
    times, values = linearity.read_waveform(data.read_text())
    steps = linearity.measured_steps(first, times, values, lead)
    # the steps of a run are judged on step numbers counted from the start of the whole walk
    steps = {first + offset: current for offset, current in enumerate(steps.values())}
    if not stopped and len(steps) != linearity.STEPS - first:
        raise BenchError(f"{log.name}: the run ended at {times[-1]:.4g} s without a simulator stop")
    return steps, stopped


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    spiceinit(folder)
    # ngspice sometimes stops the walk with 'timestep too small' at a code edge, so a new run starts at the first
    # unfinished step from its own operating point; a separate process on the same header and netlist keeps the
    # sample's mismatch
    steps, restarts, first, attempt = {}, 0, 0, 0
    start = START
    try:
        found, stopped = run(folder, first, vddd, attempt)
    except BenchError as error:
        if not FALLBACK.search(str(error)):
            raise
        print("* the first operating point came only through the transient fallback; solving again from its values")
        start = resolve_start(folder, vddd)
        attempt += 1
        found, stopped = run(folder, first, vddd, attempt, start=start)
    cathodic_start = start
    while True:
        steps.update(found)
        if not stopped:
            break
        if restarts and not found:
            # a restart that stops again before its first step is measured will do so every time
            raise BenchError(f"run {attempt} stopped again before step {first} was measured")
        restarts += 1
        first = first + len(found)
        if restarts >= ATTEMPTS:
            raise BenchError(f"{ATTEMPTS} runs left steps from {first} unmeasured")
        print(f"* run {attempt} stopped by the simulator; going on from step {first}")
        # a restart holds code 0 in the cathodic phase for one step first: that operating point converges from the
        # walk's starting values, while at other codes, or at code 0 in the anodic phase, it failed every homotopy
        attempt += 1
        start = cathodic_start
        try:
            found, stopped = run(folder, first, vddd, attempt, lead=linearity.STEP, start=start)
        except BenchError as error:
            if not FALLBACK.search(str(error)):
                raise
            print(f"* the operating point of the run from step {first} came only through the transient fallback; "
                  "solving again from its values")
            start = resolve_start(folder, vddd, first, linearity.STEP)
            attempt += 1
            found, stopped = run(folder, first, vddd, attempt, lead=linearity.STEP, start=start)
    cathodic, anodic = linearity.transfers(steps)
    dnl_cath, lsb_cath = linearity.dnl(cathodic)
    dnl_anod, lsb_anod = linearity.dnl(anodic)
    print(f"dnl_cath_lsb = {dnl_cath:.5f}")
    print(f"dnl_anod_lsb = {dnl_anod:.5f}")
    print(f"lsb_cath_ua = {lsb_cath * 1e6:.4f}")
    print(f"lsb_anod_ua = {lsb_anod * 1e6:.4f}")
    print(f"restarts = {restarts}")
    print(f"dnl_lsb = {max(dnl_cath, dnl_anod):.5f}")


if __name__ == "__main__":
    run_bench("linearity", main)
